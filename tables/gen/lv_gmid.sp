sg13_lv gm/ID table deck
* ------------------------------------------------------------------
* lv_gmid.sp
* sg13_lv gm/ID, ID/W, fT and VDSsat against VGS and VDS
* ------------------------------------------------------------------
.include header.spice

.param len=0.13u wid=10u vgs=0.6 vds=0.6 vsup=1.2

* nmos, source and bulk at gnd
xmn     dn gn 0  0  sg13_lv_nmos w={wid} l={len} ng=1
+       ad={wid*0.34u} as={wid*0.34u} pd={2*(wid+0.34u)} ps={2*(wid+0.34u)}
vgn     gn 0  dc {vgs} ac 1
vdn     dn 0  dc {vds}

* pmos, source and bulk at vsup
xmp     dp gp s  s  sg13_lv_pmos w={wid} l={len} ng=1
+       ad={wid*0.34u} as={wid*0.34u} pd={2*(wid+0.34u)} ps={2*(wid+0.34u)}
vs      s  0  dc {vsup}
vgp     gp 0  dc {vsup-vgs} ac 1
vdp     dp 0  dc {vsup-vds}

* mirror unit, diode connected at 100 uA
xmu     gu gu 0  0  sg13_lv_nmos w=10u l=0.5u ng=1
+       ad={10u*0.34u} as={10u*0.34u} pd={2*(10u+0.34u)} ps={2*(10u+0.34u)}
iu      s  gu dc 100u

.control
foreach vdsv 0.3 0.6 0.9 1.2
foreach lenv 0.13u 0.5u
  let step = 0
  while step <= 22
    let vg = 0.1 + step*0.05
    set vgv = $&vg
    alterparam len = $lenv
    alterparam vgs = $vgv
    alterparam vds = $vdsv
    reset
    op
    set idn = $&i(vdn)
    set idp = $&i(vdp)
    set gmn = $&@n.xmn.nsg13_lv_nmos[gm]
    set gmp = $&@n.xmp.nsg13_lv_pmos[gm]
    set vdsatn = $&@n.xmn.nsg13_lv_nmos[vdss]
    set vdsatp = $&@n.xmp.nsg13_lv_pmos[vdss]
    ac lin 1 1e6 1e6
    let cggn = abs(imag(i(vgn)))/(2*pi*1e6)
    let cggp = abs(imag(i(vgp)))/(2*pi*1e6)
    echo "ROW nmos $vdsv $lenv $vgv $idn $gmn $&cggn $vdsatn"
    echo "ROW pmos $vdsv $lenv $vgv $idp $gmp $&cggp $vdsatp"
    let step = step + 1
  end
end
end

alterparam len = 0.5u
reset
op
let vgsu  = v(gu)
let vdssu = @n.xmu.nsg13_lv_nmos[vdss]
echo "UNIT $&vgsu $&vdssu"
.endc
.end
