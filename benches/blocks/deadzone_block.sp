deadzone block: comparator thresholds referred to the electrode difference, one frame a trial

* SUPPLIES
vdda vdda 0 {vddh}
vdd vdd 0 {vdd}

* CONTROLS, one frame from 1 us: EN ticks 0 to 2, RST to mid-tick 0, CMP from tick 1
ven en_s 0 pwl(0 0 1u 0 1.02u {vddh})
venb enb_s 0 pwl(0 {vddh} 1u {vddh} 1.02u 0)
vrst rst_s 0 pwl(0 0 1u 0 1.02u {vddh} 6u {vddh} 6.02u 0)
vrstb rstb_s 0 pwl(0 {vddh} 1u {vddh} 1.02u 0 6u 0 6.02u {vddh})
vcmp cmp_s 0 pwl(0 0 11u 0 11.02u {vddh})
vcmpb cmpb_s 0 pwl(0 {vddh} 11u {vddh} 11.02u 0)
ren en_s en 1k
renb enb_s enb 1k
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rcmp cmp_s cmp 1k
rcmpb cmpb_s cmpb 1k

* BIAS
* 1 uA from a cascoded PMOS mirror on its own copy of the supply
vddb vddb 0 {vddh}
ibref pbc 0 1u
xpb1 pbd pbd vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb2 pbc pbc pbd vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb3 pbm pbd vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xpb4 ibias pbc pbm vddb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
cpin ibias 0 50f

* ELECTRODE PAIR
vvcm vcm 0 1.75
rcm vcm elcom 1k
vdv eldrive elcom 0
rel eldrive el 2k

* LOADS
vabs iabs iabs_ref 0
vref iabs_ref 0 1
cup up 0 10f
cdn dn 0 10f

xsub el elcom rst rstb cmp cmpb en enb ibias vop von iabs icmp ipre vdda 0 subtractor
xcmp vop von icmp en enb up dn vdda vdd 0 comparator

.control
set num_threads=1
save v(up) v(dn) v(cmp) v(vdd)

* FIRST FRAME, outputs in tick 0
alter vdv dc = 0
tran 20n 31u
meas tran up0 max v(up) from=1u to=10.9u
meas tran dn0 max v(dn) from=1u to=10.9u
meas tran vdd_level find v(vdd) at=1u
set vmid = "$&vdd_level"
echo "tick0_up_max_v = $&up0"
echo "tick0_dn_max_v = $&dn0"

* THRESHOLD SEARCH
* Every trial is a whole frame from its own reset, read 20 us after CMP rises.
* The bracket lies outside 8 to 20 mV, so a threshold beyond it prints its edge.
setplot const
destroy all
let half = 0.5*$vmid
let edges = vector(2)
let sign = 1
while sign > -2
  let lo = 6e-3
  let hi = 22e-3
  let step = 0
  while step < 10
    let mid = 0.5*(lo + hi)
    let trial = sign*mid
    alter vdv dc = $&trial
    tran 20n 31u
    if sign > 0
      meas tran decided find v(up) at=31u
    else
      meas tran decided find v(dn) at=31u
    end
    set decided = "$&decided"
    setplot const
    destroy all
    let found = $decided
    if found > half
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  if sign > 0
    let edges[0] = 0.5*(lo + hi)*1e3
  else
    let edges[1] = 0.5*(lo + hi)*1e3
  end
  let sign = sign - 2
end
let upper = edges[0]
let lower = edges[1]
echo "upper_mv = $&upper"
echo "lower_mv = $&lower"

* DECISION TIME
* From CMP at mid-swing to the output at mid-swing, 6 mV past each threshold
let trial = (upper + 6)*1e-3
alter vdv dc = $&trial
tran 10n 31u
meas tran t_cmp when v(cmp)=2.5 rise=1
meas tran t_up when v(up)=$&half rise=1 from=11u
let up_delay = (t_up - t_cmp)*1e6
echo "up_decision_us = $&up_delay"
setplot const
let trial = -(lower + 6)*1e-3
alter vdv dc = $&trial
tran 10n 31u
meas tran t_cmp when v(cmp)=2.5 rise=1
meas tran t_dn when v(dn)=$&half rise=1 from=11u
let dn_delay = (t_dn - t_cmp)*1e6
echo "dn_decision_us = $&dn_delay"
.endc
.end
