npn13G2 CML buffer delay table deck
* ------------------------------------------------------------------
* cml_delay.sp
* npn13G2 CML buffer delay against tail current, swing and load capacitor
* ------------------------------------------------------------------
.include header.spice
.include cml_case.spice

* rppd length for the load, kit head resistance at each end
.param lr = {(rl - 2*35e-6/wr)*(wr + 0.006e-6)/rsh_rppd}

.subckt cmlbuf ip in op on vcc
xq1     on   ip  tail 0  npn13G2 Nx={npair}      ; near peak-fT density at itail
xq2     op   in  tail 0  npn13G2 Nx={npair}      ; near peak-fT density at itail
xr1     vcc  on  0       rppd w={wr} l={lr}      ; rl = swing/itail
xr2     vcc  op  0       rppd w={wr} l={lr}      ; rl = swing/itail
xc1     on   0   cap_cmim w={cs} l={cs}          ; delay capacitor, none at cs = 0
xc2     op   0   cap_cmim w={cs} l={cs}          ; delay capacitor, none at cs = 0
itail   tail 0   {itail}                         ; ideal tail, table bench only
cwp     op   0   5f                              ; wire estimate
cwn     on   0   5f                              ; wire estimate
.ends

* supply and 50 ohm differential source, 20 ps edges
vvcc    vcc 0   {vcc}
vsp     sp  0   pulse({vcc-swing} {vcc} 100p 20p 20p 280p 600p)
vsn     sn  0   pulse({vcc} {vcc-swing} 100p 20p 20p 280p 600p)
rsp     sp  ip  50
rsn     sn  in  50

* shaping stage, stage under test, load copy and its load
xa      ip  in  ap  an  vcc cmlbuf
xb      ap  an  bp  bn  vcc cmlbuf
xc      bp  bn  cp  cn  vcc cmlbuf
xd      cp  cn  dp  dn  vcc cmlbuf

* differential probes
edin    din 0   ap  an  1
edout   dout 0  bp  bn  1

* zero crossings of the differential signals, second edges
.tran 0.25p 1.2n 0 0.5p
.meas tran tdr   trig v(din) val=0 rise=2 targ v(dout) val=0 rise=2
.meas tran tdf   trig v(din) val=0 fall=2 targ v(dout) val=0 fall=2
.meas tran vhi   max  v(bp) from=850p to=950p
.meas tran vlo   min  v(bp) from=550p to=650p
.meas tran trise trig v(dout) val={-0.6*swing} rise=2 targ v(dout) val={0.6*swing} rise=2
.end
