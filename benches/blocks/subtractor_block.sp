subtractor block: IABS and VOP - VON over the electrode difference and common mode

* SUPPLIES
vdda vdda 0 {vddh}
vdd vdd 0 {vdd}

* CONTROLS, one frame from 1 us: EN ticks 0 to 2, RST to mid-tick 0, CMP ticks 1 and 2
ven en_s 0 pwl(0 0 1u 0 1.02u {vddh} 31u {vddh} 31.02u 0)
venb enb_s 0 pwl(0 {vddh} 1u {vddh} 1.02u 0 31u 0 31.02u {vddh})
vrst rst_s 0 pwl(0 0 1u 0 1.02u {vddh} 6u {vddh} 6.02u 0)
vrstb rstb_s 0 pwl(0 {vddh} 1u {vddh} 1.02u 0 6u 0 6.02u {vddh})
vcmp cmp_s 0 pwl(0 0 11u 0 11.02u {vddh} 31u {vddh} 31.02u 0)
vcmpb cmpb_s 0 pwl(0 {vddh} 11u {vddh} 11.02u 0 31u 0 31.02u {vddh})
ren en_s en 1k
renb enb_s enb 1k
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rcmp cmp_s cmp 1k
rcmpb cmpb_s cmpb 1k

* BIAS
* 1 uA from a cascoded PMOS mirror, which the subtractor opens while EN is low. The mirror
* has its own copy of the supply, so that i(vdda) is the block's current alone.
vddb vddb 0 {vddh}
ibref pbc 0 1u
xpb1 pbd pbd vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb2 pbc pbc pbd vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb3 pbm pbd vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb4 ibias_m pbc pbm vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
vibias ibias_m ibias 0
cpin ibias 0 50f

* ELECTRODE PAIR
vvcm vcm 0 1.75
rcm vcm elcom 1k
vdv eldrive elcom 0
rel eldrive el 2k

* IABS INTO 1 V THROUGH AN AMMETER
vabs iabs iabs_ref 0
vref iabs_ref 0 1

* COMPARATOR LOAD
xcmp vop von icmp en enb up dn vdda vdd 0 comparator
cup up 0 10f
cdn dn 0 10f

xdut el elcom rst rstb cmp cmpb en enb ibias vop von iabs icmp ipre vdda 0 subtractor

.control
set num_threads=1
save i(vabs) v(vop) v(von) i(vdda) v(up) v(dn) i(vibias) v(xdut.t) v(xdut.vb)
let vcms = vector(3)
let vcms[0] = 0.5
let vcms[1] = 1.75
let vcms[2] = 3.0
let dvs = vector(5)
let dvs[0] = 0.025
let dvs[1] = 0.05
let dvs[2] = -0.025
let dvs[3] = -0.05
let dvs[4] = 0
let iabs_tab = vector(15)
let vout_tab = vector(15)
let k = 0
let c = 0
while c < 3
  let vc = vcms[c]
  alter vvcm dc = vc
  let d = 0
  while d < 5
    let dv = dvs[d]
    alter vdv dc = dv
    tran 20n 40u
    meas tran iabs_at find i(vabs) at=20.5u
    meas tran vop_at find v(vop) at=20.5u
    meas tran von_at find v(von) at=20.5u
    let vout_at = vop_at - von_at
    let iabs_tab[k] = iabs_at
    let vout_tab[k] = vout_at
    meas tran idd_on avg i(vdda) from=15u to=20u
    meas tran idd_off find i(vdda) at=39u
    meas tran ibias_off find i(vibias) at=39u
    let k = k + 1
    let d = d + 1
  end
  let c = c + 1
end

* FIGURES
let c = 0
foreach name vcm0p5 vcm1p75 vcm3p0
  let b = 5*c
  let i25p = iabs_tab[b]*1e9
  let i50p = iabs_tab[b+1]*1e9
  let i25n = iabs_tab[b+2]*1e9
  let i50n = iabs_tab[b+3]*1e9
  let i0 = iabs_tab[b+4]*1e9
  let sp = (i50p-i25p)/25
  let sn = (i50n-i25n)/25
  let gain = vout_tab[b+1]/0.05
  let ofs = vout_tab[b+4]*1e3
  echo "iabs_p25_na_$name = $&i25p"
  echo "iabs_p50_na_$name = $&i50p"
  echo "iabs_n25_na_$name = $&i25n"
  echo "iabs_n50_na_$name = $&i50n"
  echo "iabs_zero_na_$name = $&i0"
  echo "slope_pos_na_per_mv_$name = $&sp"
  echo "slope_neg_na_per_mv_$name = $&sn"
  echo "gain_vop_von_$name = $&gain"
  echo "vout_zero_mv_$name = $&ofs"
  let c = c + 1
end
let ion = -idd_on*1e6
let ioff = -idd_off*1e9
echo "idd_active_ua = $&ion"
echo "idd_off_na = $&ioff"
let iboff = ibias_off*1e9
echo "ibias_off_na = $&iboff"

* START-UP
* Time from EN until the tail node and VB stay within 5 mV of their values late in tick 0
alter vdv dc = 0
alter vvcm dc = 1.75
tran 20n 12u
meas tran t_end find v(xdut.t) at=10.9u
meas tran vb_end find v(xdut.vb) at=10.9u
let t_hi = t_end + 5m
let t_lo = t_end - 5m
let vb_hi = vb_end + 5m
let vb_lo = vb_end - 5m
meas tran t_above when v(xdut.t)=$&t_hi cross=last
meas tran t_below when v(xdut.t)=$&t_lo cross=last
meas tran vb_above when v(xdut.vb)=$&vb_hi cross=last
meas tran vb_below when v(xdut.vb)=$&vb_lo cross=last
let last = t_above
if t_below > last
  let last = t_below
end
if vb_above > last
  let last = vb_above
end
if vb_below > last
  let last = vb_below
end
let settle = (last - 1u)*1e6
echo "bias_settle_us = $&settle"

* LINEARITY AT VCM 1.75 V, IABS against 39 nA/mV
alter vvcm dc = 1.75
foreach dvl 100 120 150 200
  alter vdv dc = $dvl*1e-3
  tran 20n 22u
  meas tran iabs_at find i(vabs) at=20.5u
  let ratio = iabs_at/(39e-9*$dvl)
  echo "iabs_ratio_to_linear_$dvl = $&ratio"
end
.endc
.end
