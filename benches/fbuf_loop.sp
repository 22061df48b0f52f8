fbuf_loop: F buffer loop gain at codes 0 and 63, full VF load
* ----------------------------------------------------------------------------
* fbuf_loop.sp : F buffer loop gain, two-injection method
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and reference
* ============================================================================
.param vq_level = 1.8 bit = 0

vdda  vdda 0 {vdd}
vddl  vddl 0 {vdd_logic}
vref  vref 0 1.2
rref  vref vb 1k
vq    vq   0 {vq_level}

* ============================================================================
* Code, through kit buffers on vddl
* ============================================================================
vc0 c0 0 {bit*vdd_logic}
vc1 c1 0 {bit*vdd_logic}
vc2 c2 0 {bit*vdd_logic}
vc3 c3 0 {bit*vdd_logic}
vc4 c4 0 {bit*vdd_logic}
vc5 c5 0 {bit*vdd_logic}
rc0 c0 ci0 1k
rc1 c1 ci1 1k
rc2 c2 ci2 1k
rc3 c3 ci3 1k
rc4 c4 ci4 1k
rc5 c5 ci5 1k
xb0 code0 ci0 vddl 0 sg13g2_buf_1
xb1 code1 ci1 vddl 0 sg13g2_buf_1
xb2 code2 ci2 vddl 0 sg13g2_buf_1
xb3 code3 ci3 vddl 0 sg13g2_buf_1
xb4 code4 ci4 vddl 0 sg13g2_buf_1
xb5 code5 ci5 vddl 0 sg13g2_buf_1

* ============================================================================
* Device under test, loop broken at the sense pin
* ============================================================================
xdut vb code0 code1 code2 code3 code4 code5 vf fsense vdda vddl 0 frost_dac

vinj fsense vf dc 0 ac 0
iinj 0      vf dc 0 ac 0

* ============================================================================
* VF load
* ============================================================================
* ten unit cells, each self-connected at its trip point
xg1  a1  b1  b1  a1  vf vq 0 frost_gm
xg2  a2  b2  b2  a2  vf vq 0 frost_gm
xg3  a3  b3  b3  a3  vf vq 0 frost_gm
xg4  a4  b4  b4  a4  vf vq 0 frost_gm
xg5  a5  b5  b5  a5  vf vq 0 frost_gm
xg6  a6  b6  b6  a6  vf vq 0 frost_gm
xg7  a7  b7  b7  a7  vf vq 0 frost_gm
xg8  a8  b8  b8  a8  vf vq 0 frost_gm
xg9  a9  b9  b9  a9  vf vq 0 frost_gm
xg10 a10 b10 b10 a10 vf vq 0 frost_gm

* vcm replica inverter
xrn vcm vcm 0  0  sg13_hv_nmos w=4u  l=0.45u ng=2
xrp vcm vcm vf vf sg13_hv_pmos w=12u l=0.45u ng=4

* VF wiring across the core
xcw vf 0 cparasitic c=0.5p

.control
set worst = 1000

foreach code 0 63

  * every bit low or every bit high, Q supply at the expected VF
  if $code = 0
    alterparam bit = 0
    alterparam vq_level = 1.8
  else
    alterparam bit = 1
    alterparam vq_level = 2.7
  end
  reset

  * operating point
  op
  let vfop = v(vf)
  set vfv = "$&vfop"

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 1k 10g
  let tv = -v(vf)/v(fsense)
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
    echo "fbuf_loop: no unity-gain crossover at code $code"
    quit 1
  end

  let pm = 180 + pc
  let ugf = fc/1e6
  let dcg = 20*log10(mag[0])
  echo "code $code: vf $vfv V, margin $&pm deg, crossover $&ugf MHz, dc gain $&dcg dB"
  if pm < $worst
    set worst = "$&pm"
    set ugfw = "$&ugf"
    set dcgw = "$&dcg"
  end
end

echo "phase_margin_deg = $worst"
echo "ugf_mhz = $ugfw"
echo "dc_gain_db = $dcgw"
.endc
.end
