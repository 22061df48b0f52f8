segments: ladder cutoff and master frequency with the range segments in and out
* ----------------------------------------------------------------------------
* segments.sp : range segments, ladder and master in both states
* ----------------------------------------------------------------------------
* VF is held by the bench. The master runs from its own current generator and
* a kick, and the Q buffer copies VQM to VQ. For the ladder's .ac the buffer
* is parted from VQ and a bench source holds VQ at the transient's VQM
* average in that state, because the master does not run at an operating
* point.

.include $ROOT/circuits/frost_ladder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vfix  = 2.3
.param vqfix = 2.25
.param segon = 1
.param rbuf  = 1m
.param rhold = 1e12

* supplies and reference
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
VVF  vf   0 {vfix}
VVQ  vqhold 0 {vqfix}
RVQH vqhold vq {rhold}
VB   vbsrc 0 1.2
RB   vbsrc vb 1k

* segment drive, 1 kohm source
VSEG segsrc 0 {segon*vdd}
RSEG segsrc seg 1k

* kick for two clocks, 100 ohm and 0.5 ns edges
VKS kicksrc 0 pulse(0 {vdd_logic} 20n 0.5n 0.5n 80n 1)
RKS kicksrc kick 100

* master, current generator and the ladder's load cell
XCORE vf vqm vq kick vco_clk rsup rsense gate gate outn outp outp outn seg vb vdda vddl 0 frost_core
VRSENSE rsense rsup 0
XVCL vco_load vco_clk vddl 0 sg13g2_buf_1
XWVQM vqm 0 cparasitic c=50f

* Q buffer
XQB  vqm vqb qsense vdda 0 frost_qbuf
VQSENSE qsense vqb 0
RVQB vqb vq {rbuf}

* slave ladder
XLAD inp inn outp outn vf vq seg 0 frost_ladder

* common-mode reference as in frost_top
XMV1 vcm vcm vf 0 frost_inv
XMV2 vcm vcm vf 0 frost_inv

* differential driver on the common-mode reference, 50 ohm a side
VSIG sig 0 dc 0 ac 1
RINP inp drvp 50
RINN inn drvn 50
EDRP drvp vcm sig 0  0.5
EDRN drvn vcm sig 0 -0.5

* ADC load, 250 fF kit MIM a side
XADP outp 0 cap_cmim w=12.9u l=12.9u
XADN outn 0 cap_cmim w=12.9u l=12.9u

* Trapezoidal steps of at most 100 ps keep the master's frequency within
* 0.01% of gear at 50 ps and reltol 1e-4, in less than half the time (design
* notes, section 2). The steps sit at that maximum, so reltol 3e-3 only saves
* Newton iterations.
.options method=trap reltol=3e-3 klu
.control
set noaskquit

* Each measure is preset to -1, because a failed measure keeps the value it
* had. Results are kept in variables, which outlive the plots.

* ---------------------------------------------------------------- master
* 40 periods from 0.7 us, after the amplitude loop has settled
foreach state 1 0
  alterparam segon = $state
  reset
  tran 50p 1.0u 0 100p
  let vxd = v(xcore.xvco.xp) - v(xcore.xvco.xn)
  let tstart = -1
  let tend = -1
  meas tran tstart when vxd=0 rise=1 td=700n
  meas tran tend   when vxd=0 rise=41 td=700n
  meas tran vxmax  max vxd from=700n to=1.0u
  meas tran vxmin  min vxd from=700n to=1.0u
  meas tran vqmavg avg v(vqm) from=700n to=1.0u
  meas tran vplate avg v(xcore.xvco.bxp) from=700n to=1.0u
  if tstart < 0 or tend < 0
    echo "segments: master did not run, seg $state"
    quit 1
  end
  let fm = 40 / (tend - tstart) / 1e6
  let vpp = (vxmax - vxmin) * 1e3
  if vpp < 150
    echo "segments: master amplitude $&vpp mVpp, seg $state"
    quit 1
  end
  set fm_$state = $&fm
  set vpp_$state = $&vpp
  set vqm_$state = $&vqmavg
  set plate_$state = $&vplate
  destroy all
end

* ---------------------------------------------------------------- ladder
alterparam rbuf = 1e12
alterparam rhold = 1m
foreach state 1 0
  alterparam segon = $state
  if $state = 1
    alterparam vqfix = $vqm_1
  else
    alterparam vqfix = $vqm_0
  end
  reset
  ac dec 100 1e6 2e9
  let gdb = db(v(outp, outn) / v(inp, inn))
  let fc = -1
  meas ac g0 find gdb at=1e6
  let g3 = g0 - 3
  meas ac fc when gdb=g3 fall=1
  let freq = real(frequency)
  let above = freq ge 300e6
  let gabove = gdb * above + 1000 * (1 - above)
  let gmin = vecmin(gabove)
  let fz = vecmax(freq * (gabove eq gmin))
  if fc < 0 or fz < 300e6
    echo "segments: ladder figures missing, seg $state"
    quit 1
  end
  let f25 = fc * 0.25
  let f50 = fc * 0.5
  let f75 = fc * 0.75
  let f90 = fc * 0.9
  meas ac g25 find gdb at=$&f25
  meas ac g50 find gdb at=$&f50
  meas ac g75 find gdb at=$&f75
  meas ac g90 find gdb at=$&f90
  let s25 = g25 - g0
  let s50 = g50 - g0
  let s75 = g75 - g0
  let s90 = g90 - g0
  set fc_$state = $&fc
  set fz_$state = $&fz
  set g0_$state = $&g0
  set s25_$state = $&s25
  set s50_$state = $&s50
  set s75_$state = $&s75
  set s90_$state = $&s90
  destroy all
end

* ---------------------------------------------------------------- figures
let shape = vector(4)
let shape[0] = abs($s25_0 - $s25_1)
let shape[1] = abs($s50_0 - $s50_1)
let shape[2] = abs($s75_0 - $s75_1)
let shape[3] = abs($s90_0 - $s90_1)
let shape_db = vecmax(shape)
let fm_ratio = $fm_0 / $fm_1
let fc_ratio = $fc_0 / $fc_1
let tracking_pct = (fc_ratio / fm_ratio - 1) * 100
let zero_in = $fz_1 / $fc_1
let zero_out = $fz_0 / $fc_0
let fcin = $fc_1 / 1e6
let fcout = $fc_0 / 1e6
echo "master_mhz_in = $fm_1"
echo "master_mhz_out = $fm_0"
echo "master_vpp_in = $vpp_1"
echo "master_vpp_out = $vpp_0"
echo "vqm_in = $vqm_1"
echo "vqm_out = $vqm_0"
echo "plate_out = $plate_0"
echo "cutoff_mhz_in = $&fcin"
echo "cutoff_mhz_out = $&fcout"
echo "dc_gain_db_in = $g0_1"
echo "dc_gain_db_out = $g0_0"
echo "gain_at_0p9_fc_db_in = $s90_1"
echo "gain_at_0p9_fc_db_out = $s90_0"
echo "zero_ratio_in = $&zero_in"
echo "zero_ratio_out = $&zero_out"
echo "master_ratio = $&fm_ratio"
echo "cutoff_ratio = $&fc_ratio"
echo "tracking_pct = $&tracking_pct"
echo "shape_change_db = $&shape_db"
* CPU time of this run
set cpu = `python3 $ROOT/benches/cpu_time.py`
echo "cpu_s = $cpu"
.endc

.end
