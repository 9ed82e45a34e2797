jalstim dead-zone thresholds, one frame a trial
.param vcm=1.75

vsup_src vddh_s 0 {vddh}
vdd_src vdd_r 0 {vdd}
iiref vddh_n iref_n dc 10u
vpre pre_ctl 0 1
vdv dv_node 0 0

* CONTROLLER LEVELS
ven   en_a   0 pwl(0 0 1u 0 1.002u {vdd})
vkeep keep_a 0 {vdd}
vrst  rst_a  0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
vcmp  cmp_a  0 pwl(0 0 11u 0 11.002u {vdd})
vsmp  smp_a  0 0
vph1  ph1_a  0 0
vph2  ph2_a  0 0
vinj  inj_a  0 0

.include benches/fixture.spice

* KLU takes a fifth off every trial
.option klu

* The direct Newton attempt at a trial's operating point never converged, and the gmin stepping
* after it found the point, so the attempt is skipped.
.option noopiter

.control
save v(up) v(dn) v(vdd_ip)
echo "trial difference v(up) v(dn) v(vdd_ip)" > deadzone.dat

setplot const
let trial = 0
let sign = 1
while sign > -2

  * SEARCH
  * Every trial is ticks 0 to 2 of a frame from its own reset, read when the
  * sequencer loads UP and DN. Six trials resolve 0.125 mV between 10 and 18 mV.
  * Only where all of them fall on one side does a second pass go on to 6 or 22 mV.
  let low = 10e-3
  let high = 18e-3
  let pass = 0
  while pass < 2
    let step = 0
    while step < 6
      let middle = 0.5*(low + high)
      let difference = sign*middle
      alter vdv dc = $&difference
      tran 500n 31u 0 2u
      meas tran up_read find v(up) at=31u
      meas tran dn_read find v(dn) at=31u
      meas tran vdd_read find v(vdd_ip) at=31u
      set up_read = "$&up_read"
      set dn_read = "$&dn_read"
      set vdd_read = "$&vdd_read"
      setplot const
      destroy all
      echo "$&trial $&difference $up_read $dn_read $vdd_read" >> deadzone.dat
      if sign > 0
        let decided = $up_read
      else
        let decided = $dn_read
      end
      if decided > 0.5*$vdd_read
        let high = middle
      else
        let low = middle
      end
      let trial = trial + 1
      let step = step + 1
    end
    let pass = pass + 1
    if high > 17.99e-3
      let high = 22e-3
    else
      if low < 10.01e-3
        let low = 6e-3
      else
        let pass = 2
      end
    end
  end
  let sign = sign - 2
end
.endc
.end
