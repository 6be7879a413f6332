lvl_cmos2cml_tb: CMOS to CML level converter at 1.25 Gb/s
* ============================================================================
* lvl_cmos2cml_tb.sp: lvl_cmos2cml delay, swing and duty bench
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vvdd    vdd   0  {vdd}
vvddl   vddl  0  {vdd}
vvcc    vcc   0  {vcc}
vvccl   vccl  0  {vcc}
iiref   vdd   iref  100u
xbias   iref  nbias vdd 0 bias

* ---------------------------------------------------------------------------
* Data through 50 ohm, 1.25 Gb/s
* ---------------------------------------------------------------------------
* Bits from 1 ns: 1010101011110000101010, so 1010 for duty and runs of 4 for swing.
vdat    as 0 pwl(0 0 1.00n 0 1.04n {vdd} 1.80n {vdd} 1.84n 0 2.60n 0 2.64n {vdd} 3.40n {vdd} 3.44n 0
+                4.20n 0 4.24n {vdd} 5.00n {vdd} 5.04n 0 5.80n 0 5.84n {vdd} 6.60n {vdd} 6.64n 0
+                7.40n 0 7.44n {vdd} 10.60n {vdd} 10.64n 0 13.80n 0 13.84n {vdd} 14.60n {vdd} 14.64n 0
+                15.40n 0 15.44n {vdd} 16.20n {vdd} 16.24n 0 17.00n 0 17.04n {vdd} 17.80n {vdd} 17.84n 0)
rdat    as a 50
cwa     a  0 10f                                  $ wire estimate, mux to level converter

* ---------------------------------------------------------------------------
* Converter under test and its cml_latch data-input load
* ---------------------------------------------------------------------------
xlvl    a yp yn vddl vccl 0 nbias lvl_cmos2cml
cwyp    yp 0 10f                                  $ wire estimate, converter to latch
cwyn    yn 0 10f                                  $ wire estimate, converter to latch
xqlp    lcn yp le 0 npn13G2 Nx=1
xqln    lcp yn le 0 npn13G2 Nx=1
xmlt    le nbias 0 0 sg13_lv_nmos w=10u l=0.5u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xrlp    vcc lcp 0 rsil w=1u l=41.6u
xrln    vcc lcn 0 rsil w=1u l=41.6u

.control
tran 1p 19n
let tend = time[length(time)-1]
if tend lt 18.9e-9
  echo "error: transient stopped early"
  quit 1
end
let vth = 0.5*v(vdd)[0]
let vd = v(yp) - v(yn)

* ---------------------------------------------------------------------------
* Delay, input mid-swing to output zero crossing, every edge
* ---------------------------------------------------------------------------
let trsum = 0
let tfsum = 0
let trmax = 0
let tfmax = 0
let nr = 0
let nf = 0
let k = 1
while k le 16
  let ta = -1
  let ty = -1
  meas tran ta when v(a)=$&vth cross=$&k
  if ta gt 0
    meas tran ty when vd=0 cross=1 from=$&ta
    let d = ty - ta
    if ty gt ta
      meas tran va0 find v(a) at=$&ty
      if va0 gt vth
        let trsum = trsum + d
        let nr = nr + 1
        if d gt trmax
          let trmax = d
        end
      else
        let tfsum = tfsum + d
        let nf = nf + 1
        if d gt tfmax
          let tfmax = d
        end
      end
    end
  end
  let k = k + 1
end
if nr eq 0
  echo "error: no rising output edge found"
  quit 1
end
if nf eq 0
  echo "error: no falling output edge found"
  quit 1
end
let delay_rise_ps = 1e12*trsum/nr
let delay_fall_ps = 1e12*tfsum/nf
let delay_ps = 1e12*max(trmax, tfmax)
let duty_distortion_ps = abs(delay_rise_ps - delay_fall_ps)
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "duty_distortion_ps = $&duty_distortion_ps"

* ---------------------------------------------------------------------------
* Swing at the end of the 4-bit runs, and duty of the 1010 part
* ---------------------------------------------------------------------------
meas tran vph find v(yp) at=10.5n
meas tran vnh find v(yn) at=13.7n
meas tran vpl find v(yp) at=13.7n
meas tran vnl find v(yn) at=10.5n
let vtop = v(vcc)[0]
let swing_p_mv = 1e3*(vph - vpl)
let swing_n_mv = 1e3*(vnh - vnl)
let high_drop_mv = 1e3*(vtop - min(vph, vnh))
let swing_diff_mvpp = 2e3*(vph - vpl + vnh - vnl)/2
echo "swing_p_mv = $&swing_p_mv"
echo "swing_n_mv = $&swing_n_mv"
echo "high_drop_mv = $&high_drop_mv"
echo "swing_diff_mvpp = $&swing_diff_mvpp"
meas tran tr1 when vd=0 rise=2
meas tran tf1 when vd=0 fall=2
meas tran tr2 when vd=0 rise=3
let duty_1010 = (tf1 - tr1)/(tr2 - tr1)
echo "duty_1010 = $&duty_1010"

* ---------------------------------------------------------------------------
* Device voltages over the whole run
* ---------------------------------------------------------------------------
let vce_p = v(yn) - v(xlvl.ep)
let vce_n = v(yp) - v(xlvl.en)
let vds_p = v(xlvl.ep) - v(xlvl.tail)
let vds_n = v(xlvl.en) - v(xlvl.tail)
let vce_min = min(vecmin(vce_p), vecmin(vce_n))
let vce_max = max(vecmax(vce_p), vecmax(vce_n))
let vds_pair_max = max(vecmax(vds_p), vecmax(vds_n))
let vds_tail_min = vecmin(v(xlvl.tail))
echo "hbt_vce_min = $&vce_min"
echo "hbt_vce_max = $&vce_max"
echo "lv_vds_pair_max = $&vds_pair_max"
echo "lv_vds_tail_min = $&vds_tail_min"
let drain_max = max(vecmax(v(xlvl.ep)), vecmax(v(xlvl.en)))
echo "lv_drain_max = $&drain_max"

* ---------------------------------------------------------------------------
* Supply currents
* ---------------------------------------------------------------------------
meas tran icc avg i(vvccl) from=1n to=18.6n
meas tran idd avg i(vvddl) from=1n to=18.6n
let icc_ma = -1e3*icc
let idd_ua = -1e6*idd
echo "icc_ma = $&icc_ma"
echo "idd_ua = $&idd_ua"
.endc
.end
