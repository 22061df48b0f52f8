qbuf_loop: Q buffer loop gain at vin 1.8 and 2.7 V, full vq load
* ----------------------------------------------------------------------------
* qbuf_loop.sp : Q buffer loop gain, two-injection method
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and input
* ============================================================================
.param vin_level = 1.8

vdda  vdda 0 {vdd}
vf    vf   0 {vin_level}

* master Q supply node
vqm   vqm  0 {vin_level}
rqm   vqm  vin 1k
xcqm  vin  0 cap_cmim w=20u l=20u

* ============================================================================
* Device under test, loop broken at the sense pin
* ============================================================================
xdut vin vout qsense vdda 0 frost_qbuf

vinj qsense vout dc 0 ac 0
iinj 0      vout dc 0 ac 0

* ============================================================================
* VQ load
* ============================================================================
* eight unit cells, each self-connected at its trip point
xg1 a1 b1 b1 a1 vf vout 0 frost_gm
xg2 a2 b2 b2 a2 vf vout 0 frost_gm
xg3 a3 b3 b3 a3 vf vout 0 frost_gm
xg4 a4 b4 b4 a4 vf vout 0 frost_gm
xg5 a5 b5 b5 a5 vf vout 0 frost_gm
xg6 a6 b6 b6 a6 vf vout 0 frost_gm
xg7 a7 b7 b7 a7 vf vout 0 frost_gm
xg8 a8 b8 b8 a8 vf vout 0 frost_gm

* current generator inverters on vq
xrn1 r1 r1 0    0    sg13_hv_nmos w=4.24u  l=0.45u ng=2
xrp1 r1 r1 vout vout sg13_hv_pmos w=12.72u l=0.45u ng=4
xrn2 r2 r2 0    0    sg13_hv_nmos w=4.24u  l=0.45u ng=2
xrp2 r2 r2 vout vout sg13_hv_pmos w=12.72u l=0.45u ng=4

* vq wiring across the core, regulator gate included
xcw vout 0 cparasitic c=0.5p

.control
set worst = 1000
set worstoff = 0

foreach level 1.8 2.7
  alterparam vin_level = $level
  reset

  * operating point
  op
  let offset = (v(vout) - v(vin))*1000
  echo "vin $level: vout = $&v(vout) V, offset = $&offset mV"
  if abs(offset) > 20
    echo "qbuf_loop: buffer not settled at vin $level"
    quit 1
  end
  if abs(offset) > abs($worstoff)
    set worstoff = "$&offset"
  end

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 1k 10g
  let tv = -v(vout)/v(qsense)
  set vplot = $curplot

  * current injection
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 1k 10g
  let ti = -(1 + i(vinj))/i(vinj)

  * combined loop gain
  let t = (ti*{$vplot}.tv - 1)/(ti + {$vplot}.tv + 2)
  let mag = mag(t)
  let ph = cph(t)*180/pi
  let f = real(frequency)

  * first downward crossing of unity gain
  let n = length(mag)
  let k = 0
  let found = 0
  while k < n - 1
    if mag[k] >= 1
      if mag[k+1] < 1
        let found = 1
        let x = (ln(mag[k]))/(ln(mag[k]) - ln(mag[k+1]))
        let fc = exp(ln(f[k]) + x*(ln(f[k+1]) - ln(f[k])))
        let pc = ph[k] + x*(ph[k+1] - ph[k])
        break
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "qbuf_loop: no unity-gain crossover at vin $level"
    quit 1
  end

  let pm = 180 + pc
  let ugf = fc/1e6
  let dcg = 20*log10(mag[0])
  echo "vin $level: pm = $&pm deg, ugf = $&ugf MHz, dc gain = $&dcg dB"
  if pm < $worst
    set worst = "$&pm"
    set ugfw = "$&ugf"
    set dcgw = "$&dcg"
  end
end

echo "phase_margin_deg = $worst"
echo "ugf_mhz = $ugfw"
echo "dc_gain_db = $dcgw"
echo "offset_mv = $worstoff"
.endc
.end
