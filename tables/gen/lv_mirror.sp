CML tail mirror table deck
* ------------------------------------------------------------------
* lv_mirror.sp
* CML tail unit current from nbias against VDS
* ------------------------------------------------------------------
.include corner.spice
.include bias.sp

* bias block from the 100 uA reference
vvdd    vdd   0  {vdd}
iref    0     iref  100u
xbias   iref  nbias vdd 0  bias

* ten tail units, drain forced
xmt     d  nbias 0  0  sg13_lv_nmos w=10u l=0.5u m=10
+       ad=3.4p as=3.4p pd=20.68u ps=20.68u
vd      d  0  0.6

.control
op
echo "NBIAS $&v(nbias)"
foreach vds 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  alter vd dc = $vds
  op
  let iunit = -i(vd)/10
  echo "ROW $vds $&iunit"
end
.endc
.end
