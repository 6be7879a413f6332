predriver unit testbench
* ============================================================================
* predriver_tb.sp
* Levels, delay, input capacitance and switching of predriver
* ============================================================================

* supplies and bias
vvcc  vcc 0 {vcc}
vvdd  vdd 0 {vdd}
iiref 0 nbias 100u
xmb   nbias nbias 0 0  sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* data, 8-bit runs at 10 Gb/s through 50 ohm
vsp   sp 0 pulse({vcc-0.3} {vcc} 0.2n 20p 20p 0.78n 1.6n) ac 1
vsn   sn 0 pulse({vcc} {vcc-0.3} 0.2n 20p 20p 0.78n 1.6n)
rsp   sp inp 50
rsn   sn inn 50

* sign and codes
vsign sign 0 0
vone  one 0 {vdd}
vzero lo 0 0

* device under test and its load, the main tap at full scale
xdut  inp inn sign outp outn vcc vdd 0 nbias  predriver itail=12m nx=4 shift=0.30
vdh   dh 0 {vcc-0.4}
vdl   dl 0 {vcc-0.7}
xdrv  dl dh outp outn dl dh dl dh dl dh dl dh
+     lo lo lo lo lo  one one one one one  lo lo lo lo lo
+     lo lo lo lo lo  lo lo lo lo lo  lo lo lo lo lo
+     txp txn vcc vdd 0 nbias  tx_driver
vtxp  tp 0 {vcc-0.26}
vtxn  tn 0 {vcc-0.26}
rtxp  tp txp 0.01
rtxn  tn txn 0.01

.control
tran 5p 3.4n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran t_in_r  when vin=0 rise=2
meas tran t_out_r when vout=0 rise=2
meas tran t_in_f  when vin=0 fall=2
meas tran t_out_f when vout=0 fall=2
meas tran high    avg v(outp) from=2.5n to=2.6n
meas tran low     avg v(outn) from=2.5n to=2.6n
meas tran supply  avg v(vcc) from=2.5n to=2.6n
meas tran in      avg i(vtxn) from=2.5n to=2.6n
meas tran ip      avg i(vtxp) from=2.5n to=2.6n
let delay_ps = (t_out_r - t_in_r + t_out_f - t_in_f) / 2 * 1e12
let high_below_vcc_mv = (supply - high) * 1e3
let swing_mv = (high - low) * 1e3
echo "predriver_delay_ps = $&delay_ps"
echo "predriver_high_below_vcc_mv = $&high_below_vcc_mv"
echo "predriver_swing_mv = $&swing_mv"
set pad_n = $&in
set pad_p = $&ip

* termination current alone, every tail off
alter vone dc=0
op
let rsil_ma = vtxp#branch * 1e3
let total_ma = -($pad_p + $pad_n) * 1e3 + 2 * rsil_ma
let diff_ma = ($pad_p - $pad_n) * 1e3
let incomplete_pct = (1 - diff_ma / total_ma) * 100
echo "tap1_current_ma = $&total_ma"
echo "tap1_incomplete_switching_pct = $&incomplete_pct"

* input capacitance at the high input level
alter vone dc={vdd}
alter vsp dc={vcc}
alter vsn dc={vcc-0.3}
ac lin 1 5e9 5e9
let cin_ff = -imag(vsp#branch) / (2 * 3.14159265 * 5e9) * 1e15
echo "predriver_cin_ff = $&cin_ff"
.endc

.end
