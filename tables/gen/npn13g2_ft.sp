npn13G2 fT table deck
* ------------------------------------------------------------------
* npn13g2_ft.sp
* npn13G2 fT, VBE and gm against collector current and VCE
* ------------------------------------------------------------------
.include header.spice

.param nx=1 iunit=1m vcex=1.0

* emitter current forced, 0.05 to 3.15 mA per emitter (ICMAX 3.5 mA), emitter held at ac ground
xq      c  b  e  0  npn13G2 Nx={nx}
vb      b  0  dc 0 ac 1
ie      e  m  dc {nx*iunit}
vm      m  0  -3
ce      e  0  1

* collector held vcex above the emitter
ec      cc 0  e  0  1
vce     k  cc {vcex}
vc      c  k  0

.control
foreach vcev 0.4 0.6 0.8 1.0 1.2
foreach nxv 1 2 3 4 8
  let step = 0
  while step <= 36
    let iu = 0.05e-3 * 10^(step/20)
    alterparam nx = $nxv
    alterparam vcex = $vcev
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
    echo "ROW $vcev $nxv $icv $vbev $&gmv $&ft"
    let step = step + 1
  end
end
end
.endc
.end
