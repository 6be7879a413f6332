chain delay testbench
* ============================================================================
* chain_delay_tb.sp
* Chain delay and tap mux input change against code
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
* The deck starts from power-up with uic, because no operating-point method
* of ngspice solves its latches and self-heating HBTs together. The clock
* starts at 1.5 ns, and the code then takes a new value every 2 ns, every
* code at stride 1 or every fourth code and the top one at stride 4. Each
* code is read 1.5 ns into its window, once the self-heating of the pairs
* whose current the code moved has settled. Read 0.5 ns into 1 ns windows,
* code 16 came out 4 ps early at typical.
.param stride = 1
.param window = 2n
.param first  = 3n
vvcc  vcc  0  pwl(0 0 0.5n {vcc})
vvdd  vdd  0  pwl(0 0 0.5n {vdd})
iref  0 iref  100u
xbias iref nbias vdd 0  bias
vhi   hi   0  pwl(0 0 0.5n {vdd})
vlo   lo   0  0

bcode code 0  v = min(31, {stride}*floor(max(time - {first}, 0)/{window}))
bq0   q0 0  v = v(vdd)*(floor(v(code)/1 + 0.01)  - 2*floor(v(code)/2 + 0.01))
bq1   q1 0  v = v(vdd)*(floor(v(code)/2 + 0.01)  - 2*floor(v(code)/4 + 0.01))
bq2   q2 0  v = v(vdd)*(floor(v(code)/4 + 0.01)  - 2*floor(v(code)/8 + 0.01))
bq3   q3 0  v = v(vdd)*(floor(v(code)/8 + 0.01)  - 2*floor(v(code)/16 + 0.01))
bq4   q4 0  v = v(vdd)*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))

* ----------------------------------------------------------------------------
* ck5g through 50 ohm, 0.4 V below vcc, 20 ps edges, 50 % duty
* ----------------------------------------------------------------------------
vck   vck  0  pwl(0 0 0.5n {vcc})
vcp   scp vck  pulse(-0.4 0 1.5n 20p 20p 80p 200p)
vcn   scn vck  pulse(0 -0.4 1.5n 20p 20p 80p 200p)
rcp   scp ckp  50
rcn   scn ckn  50

* ----------------------------------------------------------------------------
* 5 GHz clock path of the lane, duty code at mid-scale
* ----------------------------------------------------------------------------
xrx5 ckp ckn f0p f0n vcc 0 nbias  cml_clkrx itail=2m swing=0.25 nx=2
xdcc f0p f0n f1p f1n hi lo lo lo lo lo lo vcc vdd 0 nbias  dcc
xsel f1p f1n selp seln vcc 0 nbias  cml_clkdrv itail=6m nx=4 ifollow=1m
xdut f1p f1n g3p g3n q4 q3 q2 q1 q0 vcc vdd 0 nbias  chain_delay
xchb g3p g3n chp chn vcc 0 nbias  cml_clkdrv itail=8m nx=5 ifollow=1m

cw_f0p f0p 0  5f
cw_f0n f0n 0  5f
cw_f1p f1p 0  8f
cw_f1n f1n 0  8f
cw_g3p g3p 0  5f
cw_g3n g3n 0  5f
cw_sp  selp 0 40f
cw_sn  seln 0 40f
cw_cp  chp 0  60f
cw_cn  chn 0  60f

* ----------------------------------------------------------------------------
* Loads: thirteen chain latches, six tap muxes and the duty replica
* ----------------------------------------------------------------------------
* Two of the latches form a toggle, one on each phase as in the chain, so
* that their outputs change where the tap mux inputs change. The other
* eleven shift the toggle's output along, as the chain shifts the streams,
* and the six tap muxes take the latch outputs.
xta  tbn tbp chp chn tap tan vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xtb  tap tan chn chp tbp tbn vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc1  tbp tbn chp chn c1p c1n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc2  c1p c1n chn chp c2p c2n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc3  c2p c2n chp chn c3p c3n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc4  c3p c3n chn chp c4p c4n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc5  c4p c4n chp chn c5p c5n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc6  c5p c5n chn chp c6p c6n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc7  c6p c6n chp chn c7p c7n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc8  c7p c7n chn chp c8p c8n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc9  c8p c8n chp chn c9p c9n vcc 0 nbias  cml_latch itail=2.3m swing=0.25 nx=2
xc10 c9p c9n chn chp c10p c10n vcc 0 nbias cml_latch itail=2.3m swing=0.25 nx=2
xc11 c10p c10n chp chn c11p c11n vcc 0 nbias cml_latch itail=2.3m swing=0.25 nx=2

xm1  tap tan c1p c1n seln selp y1p y1n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xm2  c2p c2n c3p c3n seln selp y2p y2n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xm3  c4p c4n c5p c5n seln selp y3p y3n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xm4  c6p c6n c7p c7n seln selp y4p y4n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xm5  c8p c8n c9p c9n seln selp y5p y5n vcc 0 nbias  cml_mux2 itail=4m swing=0.25 nx=3
xm6  c10p c10n c11p c11n seln selp y6p y6n vcc 0 nbias cml_mux2 itail=4m swing=0.25 nx=3
xrep selp seln lo rp rn vcc vdd 0 nbias  duty_replica

cw_ta tap 0 6f
cw_tn tan 0 6f
cw_bp tbp 0 6f
cw_bn tbn 0 6f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.options klu gmin=1e-10

.control
set fails = 0
set tstop = 67n
tran 1p $tstop 0 4p uic
let s = v(selp)-v(seln)
let c = v(chp)-v(chn)
let i = v(f1p)-v(f1n)
let qa = v(tap)-v(tan)
let qb = v(tbp)-v(tbn)
let stride = 1
let window = 2n
let first = 3n
let count = 32
let delays = vector(count)
let changes = vector(count)
let codes = vector(count)
let n = 0
while n < count
  let codes[n] = min(31, stride*n)
  let t0 = first + n*window + 1.5n
  meas tran ti when i=0 rise=1 td=$&t0
  meas tran tc when c=0 rise=1 td=$&ti
  * Each toggle output changes once a period, the two on alternate select
  * edges, so each is read against the select edge before it.
  meas tran ta when qa=0 cross=1 td=$&t0
  meas tran tb when qb=0 cross=1 td=$&t0
  let fa = ta - 100p
  let fb = tb - 100p
  meas tran sa when s=0 cross=last from=$&fa to=$&ta
  meas tran sb when s=0 cross=last from=$&fb to=$&tb
  let delays[n] = 1e12*(tc - ti)
  let changes[n] = 1e12*((ta - sa) + (tb - sb))/2
  let dk = delays[n]
  let ck = changes[n]
  let cc = codes[n]
  set kk = "$&cc"
  echo chain_delay_code_{$kk}_ps = $&dk
  echo chain_change_code_{$kk}_ps = $&ck
  let n = n + 1
end

let steps = vector(count - 1)
let j = 0
while j < count - 1
  let steps[j] = delays[j+1] - delays[j]
  let j = j + 1
end
let step_max = maximum(steps)
let step_min = minimum(steps)
let range = delays[count-1] - delays[0]
let step_mean = range/31
let mono = 1
if step_min <= 0
  let mono = 0
end
echo chain_delay_range_ps = $&range
echo chain_delay_step_mean_ps = $&step_mean
echo chain_delay_step_max_ps = $&step_max
echo chain_delay_step_min_ps = $&step_min
echo chain_delay_monotonic = $&mono

if mono = 0
  set fails = 1
end
if $fails = 1
  echo chain_delay_bench_failed = 1
  quit 1
end
.endc
.end
