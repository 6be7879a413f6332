npn13G2 fT table deck
* ------------------------------------------------------------------
* npn13g2_ft.sp
* npn13G2 fT, VBE and gm against collector current
* ------------------------------------------------------------------
.include header.spice

.param nx=1 iunit=1m

* emitter current forced, emitter held at ac ground
xq      c  b  e  0  npn13G2 Nx={nx}
vb      b  0  dc 0 ac 1
ie      e  m  dc {nx*iunit}
vm      m  0  -3
ce      e  0  1

* collector held 1.0 V above the emitter
ec      cc 0  e  0  1
vce     k  cc 1.0
vc      c  k  0

.control
foreach nxv 1 2 4 8
  let step = 0
  while step <= 40
    let iu = 0.05e-3 * 10^(step/20)
    alterparam nx = $nxv
    alterparam iunit = $&iu
    reset
    op
    let icv  = -i(vc)
    let vbev = -v(e)
    set icv  = $&icv
    set vbev = $&vbev
    ac dec 40 1e6 3e12
    let h21 = abs(i(vc)/i(vb))
    let gmv = -real(i(vc)[0])
    let ft = -1
    meas ac ft when h21=1
    echo "ROW $nxv $icv $vbev $&gmv $&ft"
    let step = step + 1
  end
end
.endc
.end
