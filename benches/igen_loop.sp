igen_loop: replica regulator loop gain by two injections
* ----------------------------------------------------------------------------
* igen_loop.sp : current generator regulator phase margin
* ----------------------------------------------------------------------------
* The master's Q supply is held at the frequency supply, where the VCO sits
* when it oscillates, because the operating point of a resting VCO is not
* the one the loop works at.

.param vfq=2.2

XCORE vf vqm vq kick vco_clk rsup rsense sinp sinn sinn sinp vdda vddl 0 frost_core
XQB   vqm vq vq vdda 0 frost_qbuf

* loop break at the sense pin
VINJ rsense rsup dc 0 ac 0
IINJ 0 rsup dc 0 ac 0

* bench supplies
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VF   vf   0 {vfq}
VQM  vqm  0 {vfq}
VK   kick 0 0
RSI  sinp sinn 1meg

.control
let pm_worst = 1000
foreach level 1.8 2.7
  alterparam vfq = $level
  reset

  * voltage injection
  alter VINJ acmag = 1
  alter IINJ acmag = 0
  ac dec 40 1k 10g
  let tv = -v(rsup)/v(rsense)
  set voltage_plot = $curplot

  * current injection
  alter VINJ acmag = 0
  alter IINJ acmag = 1
  ac dec 40 1k 10g
  let iload = -i(vinj)
  let ti = -(1 - iload)/iload

  let tv = {$voltage_plot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac phase_at_ugf find tph at=ugf
  let pm = 180 + phase_at_ugf
  let dcgain = tdb[0]
  echo "level $level: ugf $&ugf Hz, pm $&pm deg, dc $&dcgain dB"
  if pm < pm_worst
    let pm_worst = pm
  end
  destroy all
end
echo "phase_margin_deg = $&pm_worst"
.endc
.end
