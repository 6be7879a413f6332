npn13G2 base-collector junction testbench
* ============================================================================
* hbt_bc_tb.sp
* Base-collector forward bias at 1 uA, one npn13G2 cell
* ============================================================================

* An off driver segment carries its 1 uA keep-alive at the emitter while its
* base-collector junction may be forward biased. The junction alone is read
* here with the emitter open (1 Tohm), so the base current is the junction
* current of one Nx = 1 cell at the corner's temperature.
vb    b 0 0
vc    c 0 0
xq    c b e 0  npn13G2 Nx=1
re    e 0 1e12

.control
dc vb 0.3 1.1 1m
let ib = -i(vb)
meas dc vbc_1ua when ib=1e-6
meas dc vbc_100na when ib=1e-7
echo "bc_forward_1ua_v = $&vbc_1ua"
echo "bc_forward_100na_v = $&vbc_100na"
.endc
.end
