bias unit testbench
* ============================================================================
* bias_tb.sp
* Tail unit current against VDS and nbias settling
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference from power-up, as in the lane
* ----------------------------------------------------------------------------
vvdd  vdd  0  pwl(0 0 0.5n {vdd})
vreg  vreg 0  pwl(0 0 0.5n {vdd})
iref  vreg iref  100u
xbias iref nbias vdd 0  bias

* ----------------------------------------------------------------------------
* Tail gates on nbias
* ----------------------------------------------------------------------------
* 2400 units hold about 100 pF of gate at 42 fF each, the most the tails of
* the slice present. Their drains rise with vcc in 1 ns to a typical tail VDS,
* so that the gate-drain charge of the ramp is on nbias as in the lane.
vdl   dl 0  pwl(0 0 1n 0.75)
.param nload=2400
xml   dl nbias 0 0  sg13_lv_nmos w=10u l=0.5u m={nload}
+     ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ----------------------------------------------------------------------------
* Probe units at the tails' VDS
* ----------------------------------------------------------------------------
* predriver 0.42 V, level converter 0.48 V, duty corrector 0.63 V, latch and
* mux 0.7 to 0.82 V, clock receiver and buffer 0.95 V
.subckt probe nbias gnd vds=0.7
vd    d gnd  pwl(0 0 1n {vds})
xm    d nbias gnd gnd  sg13_lv_nmos w=10u l=0.5u
+     ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends probe
xp042 nbias 0  probe vds=0.42
xp048 nbias 0  probe vds=0.48
xp063 nbias 0  probe vds=0.63
xp070 nbias 0  probe vds=0.70
xp082 nbias 0  probe vds=0.82
xp095 nbias 0  probe vds=0.95

.options method=gear reltol=1e-4
.tran 5p 40n

* ----------------------------------------------------------------------------
* Unit current, error against its typical design value, settling
* ----------------------------------------------------------------------------
* The design values are the typical column of the tail mirror table, which
* every cell's size rests on: 102.9, 105.6, 111.8, 114.5, 118.8 and 123.1 uA.
.control
run
if length(time) < 2
  echo "bias_tb: the transient did not run"
  quit 1
end

let final  = v(nbias)[length(v(nbias))-1]
let i042   = -1e6*i(v.xp042.vd)[length(time)-1]
let i048   = -1e6*i(v.xp048.vd)[length(time)-1]
let i063   = -1e6*i(v.xp063.vd)[length(time)-1]
let i070   = -1e6*i(v.xp070.vd)[length(time)-1]
let i082   = -1e6*i(v.xp082.vd)[length(time)-1]
let i095   = -1e6*i(v.xp095.vd)[length(time)-1]
let e042   = 100*(i042/102.9 - 1)
let e048   = 100*(i048/105.6 - 1)
let e063   = 100*(i063/111.8 - 1)
let e070   = 100*(i070/114.5 - 1)
let e082   = 100*(i082/118.8 - 1)
let e095   = 100*(i095/123.1 - 1)

* Settling is the time from the start of the vdd ramp to the last time
* point outside a 1 % band around the final value, of nbias and of the unit
* current at 0.7 V.
let nbout  = abs(v(nbias) - final) gt 0.01*final
let iu     = -1e6*i(v.xp070.vd)
let iuout  = abs(iu - i070) gt 0.01*i070
let tsn    = 1e9*vecmax(time*nbout)
let tsi    = 1e9*vecmax(time*iuout)

let idd    = -1e3*i(vvdd)[length(time)-1]
let nsb    = v(xbias.nsb)[length(time)-1]

echo "bias_nbias_v = $&final"
echo "bias_unit_ua_vds042 = $&i042"
echo "bias_unit_ua_vds048 = $&i048"
echo "bias_unit_ua_vds063 = $&i063"
echo "bias_unit_ua_vds070 = $&i070"
echo "bias_unit_ua_vds082 = $&i082"
echo "bias_unit_ua_vds095 = $&i095"
echo "bias_unit_err_pct_vds042 = $&e042"
echo "bias_unit_err_pct_vds048 = $&e048"
echo "bias_unit_err_pct_vds063 = $&e063"
echo "bias_unit_err_pct_vds070 = $&e070"
echo "bias_unit_err_pct_vds082 = $&e082"
echo "bias_unit_err_pct_vds095 = $&e095"
echo "bias_settle_nbias_ns = $&tsn"
echo "bias_settle_unit_ns = $&tsi"
echo "bias_idd_ma = $&idd"
echo "bias_charger_gate_v = $&nsb"
.endc
.end
