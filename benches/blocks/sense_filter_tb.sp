sense_filter unit testbench
* ============================================================================
* sense_filter_tb.sp
* Gain, offset, ripple and settling of sense_filter
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc  vcc  0  {vcc}
vvdd  vdd  0  {vdd}
iref  0 iref  100u
xbias iref nbias vdd 0  bias
vch0  c0 0  0
vch1  c1 0  {vdd}

* ----------------------------------------------------------------------------
* Pads: 1100 at 10 Gb/s, 1 Vppd, with a differential offset
* ----------------------------------------------------------------------------
* Each pad is a 0.5 V source behind 26.2 ohm (55 ohm back-termination and
* the 50 ohm far-end load in parallel) with 200 fF, centred 0.31 V below vcc
* as with the long preset's 24 mA. The pattern starts at its middle level
* with a half-length first bit pair, so that the filters start from its
* average. Pad pair 1 holds a differential offset of -8 mV. Pad pair 2 steps
* from +8 mV to -8 mV at 5 ns, and is compared with pair 1 at 30 ns.
.param cm   = {vcc-0.31}

.subckt pad out gnd sign=1 ofs0=0 ofs1=0
vpat  c gnd  pulse({cm-sign*0.25} {cm+sign*0.25} 190p 20p 20p 180p 400p)
vcor  a c    pulse({sign*0.25} 0 90p 20p 20p 1 2)
vofs  b a    pwl(0 {ofs0} 5n {ofs0} 5.02n {ofs1})
rs    b out  26.2
cp    out gnd 200f
.ends pad

xp1p  p1p 0  pad sign=1  ofs0=-4m ofs1=-4m
xp1n  p1n 0  pad sign=-1 ofs0=4m  ofs1=4m
xp2p  p2p 0  pad sign=1  ofs0=4m  ofs1=-4m
xp2n  p2n 0  pad sign=-1 ofs0=-4m ofs1=4m

* ----------------------------------------------------------------------------
* Pad filters, loaded by the chopper and followers
* ----------------------------------------------------------------------------
xfa   p1p p1n fap fan 0  sense_filter
xca   fap fan c0 cap can vcc vdd 0  chopper
xsa   cap can sap san vcc 0 nbias  sense_shift

xfb   p2p p2n fbp fbn 0  sense_filter
xcb   fbp fbn c0 cbp cbn vcc vdd 0  chopper
xsb   cbp cbn sbp sbn vcc 0 nbias  sense_shift

* ----------------------------------------------------------------------------
* Duty filters behind a replica at +10 ps, loaded by the followers
* ----------------------------------------------------------------------------
* Replica c runs with chop = 1 throughout, replica d switches from chop = 0
* to chop = 1 at 5 ns, which reverses the filter's input.
.param hi  = {vcc-0.6}
.param lo  = {vcc-0.9}
.param mid = {vcc-0.75}
.param d   = 10p
vsp   ap xp  pulse({lo} {hi} 240p 20p 20p {80p+d/2} 200p)
vcp   xp 0   pulse(0.15 0 195p 10p 10p 1 2)
vsn   an xn  pulse({hi} {lo} 240p 20p 20p {80p+d/2} 200p)
vcn   xn 0   pulse(-0.15 0 195p 10p 10p 1 2)
rsp   ap sp 50
rsn   an sn 50
vchs  cs 0  pwl(0 0 5n 0 5.04n {vdd})

xrc   sp sn c1 rcp rcn vcc vdd 0 nbias  duty_replica
xfc   rcp rcn fcp fcn 0  sense_filter
xsc   fcp fcn scp scn vcc 0 nbias  sense_shift

xrd   sp sn cs rdp rdn vcc vdd 0 nbias  duty_replica
xfd   rdp rdn fdp fdn 0  sense_filter
xsd   fdp fdn sdp sdn vcc 0 nbias  sense_shift

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save all
tran 2p 30.4n 0 4p
set fails = 0

* pad path: gain and offset on the held pair, settling on the stepped pair
let fa = v(fap)-v(fan)
let fb = v(fbp)-v(fbn)
let pa = v(p1p)-v(p1n)
meas tran fahold avg fa from=28.4n to=30.4n
meas tran pahold avg pa from=28.4n to=30.4n
meas tran fbend avg fb from=28.4n to=30.4n
meas tran fahi max fa from=28.4n to=30.4n
meas tran falo min fa from=28.4n to=30.4n
let gain = fahold/pahold
let offset = 1e3*(fahold - pahold)
let settle = 100*abs(fbend - fahold)/16m
let ripple = 1e3*(fahi - falo)
echo sense_filter_pad_gain = $&gain
echo sense_filter_pad_offset_mv = $&offset
echo sense_filter_pad_ripple_1100_mvpp = $&ripple
echo sense_filter_pad_settle_error_25ns_pct = $&settle

* duty path: the same after a chop reversal of a 15 mV level
let fc = v(fcp)-v(fcn)
let fd = v(fdp)-v(fdn)
let rc = v(rcp)-v(rcn)
meas tran fchold avg fc from=28.4n to=30.4n
meas tran rchold avg rc from=28.4n to=30.4n
meas tran fdend avg fd from=28.4n to=30.4n
meas tran fchi max fc from=28.4n to=30.4n
meas tran fclo min fc from=28.4n to=30.4n
let dgain = fchold/rchold
let dsettle = 100*abs(fdend - fchold)/abs(2*fchold)
let dripple = 1e3*(fchi - fclo)
echo sense_filter_duty_gain = $&dgain
let dlevel = 1e3*fchold
echo sense_filter_duty_level_mv = $&dlevel
echo sense_filter_duty_ripple_mvpp = $&dripple
echo sense_filter_duty_settle_error_25ns_pct = $&dsettle

* The filter draws no supply. Its only DC current is the followers' base
* current, whose drop is the offset above.
if gain < 0.9 | dgain < 0.9 | settle > 1 | dsettle > 1
  set fails = 1
end

if $fails = 1
  echo sense_filter_bench_failed = 1
  quit 1
end
.endc
.end
