tx_driver unit testbench
* ============================================================================
* tx_driver_tb.sp
* Tap full scales, LSB and MSB step of tx_driver
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc  vcc 0 {vcc}
vvdd  vdd 0 {vdd}
iiref 0 nbias 100u
xmb   nbias nbias 0 0  sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* ----------------------------------------------------------------------------
* Bases at the predriver levels, every tap high
* ----------------------------------------------------------------------------
vsh   sh 0 {vcc-0.4}
vsl   sl 0 {vcc-0.7}
rsh   sh dh 50
rsl   sl dl 50

* ----------------------------------------------------------------------------
* Codes of taps 0, 1 and 2, every other tap off
* ----------------------------------------------------------------------------
vzero lo 0 0
vm0_0 m0_0 0 0
vm0_1 m0_1 0 0
vm0_2 m0_2 0 0
vm0_3 m0_3 0 0
vm0_4 m0_4 0 0
vm1_0 m1_0 0 0
vm1_1 m1_1 0 0
vm1_2 m1_2 0 0
vm1_3 m1_3 0 0
vm1_4 m1_4 0 0
vm2_0 m2_0 0 0
vm2_1 m2_1 0 0
vm2_2 m2_2 0 0
vm2_3 m2_3 0 0
vm2_4 m2_4 0 0

* ----------------------------------------------------------------------------
* Device under test, pads held at their mean level
* ----------------------------------------------------------------------------
xdrv  dh dl dh dl dh dl dh dl dh dl dh dl
+     m0_0 m0_1 m0_2 m0_3 m0_4  m1_0 m1_1 m1_2 m1_3 m1_4  m2_0 m2_1 m2_2 m2_3 m2_4
+     lo lo lo lo lo  lo lo lo lo lo  lo lo lo lo lo
+     txp txn vcc vdd 0 nbias  tx_driver
vtxp  txp 0 {vcc-0.26}
vtxn  txn 0 {vcc-0.26}

.control
* the terminations cancel in the difference of the two pad currents, and
* every figure is carried in a variable because each op opens a new plot
op
let zero_ma = (vtxp#branch - vtxn#branch) * 1e3
set zero_ma = $&zero_ma

alter vm1_0 dc={vdd}
op
let tap = (vtxp#branch - vtxn#branch) * 1e3 - $zero_ma
set code1 = $&tap

alter vm1_1 dc={vdd}
alter vm1_2 dc={vdd}
alter vm1_3 dc={vdd}
op
let tap = (vtxp#branch - vtxn#branch) * 1e3 - $zero_ma
set code15 = $&tap

alter vm1_4 dc={vdd}
op
let tap = (vtxp#branch - vtxn#branch) * 1e3 - $zero_ma
set code31 = $&tap

alter vm1_0 dc=0
alter vm1_1 dc=0
alter vm1_2 dc=0
alter vm1_3 dc=0
op
let tap = (vtxp#branch - vtxn#branch) * 1e3 - $zero_ma
set code16 = $&tap

alter vm1_4 dc=0
alter vm0_0 dc={vdd}
alter vm0_1 dc={vdd}
alter vm0_2 dc={vdd}
alter vm0_3 dc={vdd}
alter vm0_4 dc={vdd}
op
let tap = (vtxp#branch - vtxn#branch) * 1e3 - $zero_ma
set tap0 = $&tap

alter vm0_0 dc=0
alter vm0_1 dc=0
alter vm0_2 dc=0
alter vm0_3 dc=0
alter vm0_4 dc=0
alter vm2_0 dc={vdd}
alter vm2_1 dc={vdd}
alter vm2_2 dc={vdd}
alter vm2_3 dc={vdd}
alter vm2_4 dc={vdd}
op
let tap = (vtxp#branch - vtxn#branch) * 1e3 - $zero_ma
set tap2 = $&tap

let lsb = $code31 / 31
let tap1_lsb_ua = lsb * 1e3
let tap1_lsb_error_lsb = $code1 / lsb - 1
let tap1_msb_dnl_lsb = ($code16 - $code15) / lsb - 1
echo "tap0_full_ma = $tap0"
echo "tap1_full_ma = $code31"
echo "tap2_full_ma = $tap2"
echo "tap1_lsb_ua = $&tap1_lsb_ua"
echo "tap1_lsb_error_lsb = $&tap1_lsb_error_lsb"
echo "tap1_msb_dnl_lsb = $&tap1_msb_dnl_lsb"
.endc

.end
