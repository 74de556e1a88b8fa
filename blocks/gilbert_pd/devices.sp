* gilbert_pd device table: single kit devices swept for tools/devices.tcl

* Every FET sits on the same gate, drain and bulk nodes with its source at
* ground, so the bulk source sets -vsb.
vgate g 0 dc 0
vdrain d 0 dc 0.6
vbulk b 0 dc 0

* nfet_01v8, one finger each
xn_l150_w1000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1
xn_l150_w2000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=1 mult=1
xn_l150_w4000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 m=1 mult=1
xn_l180_w1000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.18 w=1 nf=1 m=1 mult=1
xn_l180_w2000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.18 w=2 nf=1 m=1 mult=1
xn_l180_w4000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.18 w=4 nf=1 m=1 mult=1
xn_l250_w1000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.25 w=1 nf=1 m=1 mult=1
xn_l250_w2000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.25 w=2 nf=1 m=1 mult=1
xn_l250_w4000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.25 w=4 nf=1 m=1 mult=1
xn_l500_w1000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 m=1 mult=1
xn_l500_w2000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 m=1 mult=1
xn_l500_w4000 d g 0 b sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=1 mult=1
xn_l1000_w1000 d g 0 b sky130_fd_pr__nfet_01v8 l=1.0 w=1 nf=1 m=1 mult=1
xn_l1000_w2000 d g 0 b sky130_fd_pr__nfet_01v8 l=1.0 w=2 nf=1 m=1 mult=1
xn_l1000_w4000 d g 0 b sky130_fd_pr__nfet_01v8 l=1.0 w=4 nf=1 m=1 mult=1

* nfet_01v8_lvt, one finger each
xlvt_l150_w630 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.63 nf=1 m=1 mult=1
xlvt_l150_w1000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 m=1 mult=1
xlvt_l150_w2000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 m=1 mult=1
xlvt_l150_w3000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 m=1 mult=1
xlvt_l150_w5000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1 m=1 mult=1
xlvt_l200_w630 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.2 w=0.63 nf=1 m=1 mult=1
xlvt_l200_w1000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.2 w=1 nf=1 m=1 mult=1
xlvt_l200_w2000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.2 w=2 nf=1 m=1 mult=1
xlvt_l200_w3000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.2 w=3 nf=1 m=1 mult=1
xlvt_l200_w5000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.2 w=5 nf=1 m=1 mult=1
xlvt_l250_w630 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=0.63 nf=1 m=1 mult=1
xlvt_l250_w1000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=1 nf=1 m=1 mult=1
xlvt_l250_w2000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=2 nf=1 m=1 mult=1
xlvt_l250_w3000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=3 nf=1 m=1 mult=1
xlvt_l250_w5000 d g 0 b sky130_fd_pr__nfet_01v8_lvt l=0.25 w=5 nf=1 m=1 mult=1

* res_xhigh_po for DC: 50 mV across each, sub and r1 at ground
vr_w350_l1000 pr_w350_l1000 0 dc 0.05
xr_w350_l1000 pr_w350_l1000 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1
vr_w350_l2000 pr_w350_l2000 0 dc 0.05
xr_w350_l2000 pr_w350_l2000 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
vr_w350_l4000 pr_w350_l4000 0 dc 0.05
xr_w350_l4000 pr_w350_l4000 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=4
vr_w350_l8000 pr_w350_l8000 0 dc 0.05
xr_w350_l8000 pr_w350_l8000 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=8
vr_w350_l16000 pr_w350_l16000 0 dc 0.05
xr_w350_l16000 pr_w350_l16000 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=16
vr_w690_l1000 pr_w690_l1000 0 dc 0.05
xr_w690_l1000 pr_w690_l1000 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=1
vr_w690_l2000 pr_w690_l2000 0 dc 0.05
xr_w690_l2000 pr_w690_l2000 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=2
vr_w690_l4000 pr_w690_l4000 0 dc 0.05
xr_w690_l4000 pr_w690_l4000 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=4
vr_w690_l8000 pr_w690_l8000 0 dc 0.05
xr_w690_l8000 pr_w690_l8000 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=8
vr_w690_l16000 pr_w690_l16000 0 dc 0.05
xr_w690_l16000 pr_w690_l16000 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=16
vr_w1410_l1000 pr_w1410_l1000 0 dc 0.05
xr_w1410_l1000 pr_w1410_l1000 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=1
vr_w1410_l2000 pr_w1410_l2000 0 dc 0.05
xr_w1410_l2000 pr_w1410_l2000 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=2
vr_w1410_l4000 pr_w1410_l4000 0 dc 0.05
xr_w1410_l4000 pr_w1410_l4000 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4
vr_w1410_l8000 pr_w1410_l8000 0 dc 0.05
xr_w1410_l8000 pr_w1410_l8000 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=8
vr_w1410_l16000 pr_w1410_l16000 0 dc 0.05
xr_w1410_l16000 pr_w1410_l16000 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=16
vr_w2850_l1000 pr_w2850_l1000 0 dc 0.05
xr_w2850_l1000 pr_w2850_l1000 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=1
vr_w2850_l2000 pr_w2850_l2000 0 dc 0.05
xr_w2850_l2000 pr_w2850_l2000 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=2
vr_w2850_l4000 pr_w2850_l4000 0 dc 0.05
xr_w2850_l4000 pr_w2850_l4000 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=4
vr_w2850_l8000 pr_w2850_l8000 0 dc 0.05
xr_w2850_l8000 pr_w2850_l8000 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=8
vr_w2850_l16000 pr_w2850_l16000 0 dc 0.05
xr_w2850_l16000 pr_w2850_l16000 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=16
vr_w5730_l1000 pr_w5730_l1000 0 dc 0.05
xr_w5730_l1000 pr_w5730_l1000 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=1
vr_w5730_l2000 pr_w5730_l2000 0 dc 0.05
xr_w5730_l2000 pr_w5730_l2000 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=2
vr_w5730_l4000 pr_w5730_l4000 0 dc 0.05
xr_w5730_l4000 pr_w5730_l4000 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=4
vr_w5730_l8000 pr_w5730_l8000 0 dc 0.05
xr_w5730_l8000 pr_w5730_l8000 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=8
vr_w5730_l16000 pr_w5730_l16000 0 dc 0.05
xr_w5730_l16000 pr_w5730_l16000 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=16

* res_xhigh_po for AC: both ends driven together, so the current is the
* body's capacitance to sub alone
vc_w350_l1000 pc_w350_l1000 0 dc 0 ac 1
xc_w350_l1000 pc_w350_l1000 pc_w350_l1000 0 sky130_fd_pr__res_xhigh_po_0p35 l=1
vc_w350_l2000 pc_w350_l2000 0 dc 0 ac 1
xc_w350_l2000 pc_w350_l2000 pc_w350_l2000 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
vc_w350_l4000 pc_w350_l4000 0 dc 0 ac 1
xc_w350_l4000 pc_w350_l4000 pc_w350_l4000 0 sky130_fd_pr__res_xhigh_po_0p35 l=4
vc_w350_l8000 pc_w350_l8000 0 dc 0 ac 1
xc_w350_l8000 pc_w350_l8000 pc_w350_l8000 0 sky130_fd_pr__res_xhigh_po_0p35 l=8
vc_w350_l16000 pc_w350_l16000 0 dc 0 ac 1
xc_w350_l16000 pc_w350_l16000 pc_w350_l16000 0 sky130_fd_pr__res_xhigh_po_0p35 l=16
vc_w690_l1000 pc_w690_l1000 0 dc 0 ac 1
xc_w690_l1000 pc_w690_l1000 pc_w690_l1000 0 sky130_fd_pr__res_xhigh_po_0p69 l=1
vc_w690_l2000 pc_w690_l2000 0 dc 0 ac 1
xc_w690_l2000 pc_w690_l2000 pc_w690_l2000 0 sky130_fd_pr__res_xhigh_po_0p69 l=2
vc_w690_l4000 pc_w690_l4000 0 dc 0 ac 1
xc_w690_l4000 pc_w690_l4000 pc_w690_l4000 0 sky130_fd_pr__res_xhigh_po_0p69 l=4
vc_w690_l8000 pc_w690_l8000 0 dc 0 ac 1
xc_w690_l8000 pc_w690_l8000 pc_w690_l8000 0 sky130_fd_pr__res_xhigh_po_0p69 l=8
vc_w690_l16000 pc_w690_l16000 0 dc 0 ac 1
xc_w690_l16000 pc_w690_l16000 pc_w690_l16000 0 sky130_fd_pr__res_xhigh_po_0p69 l=16
vc_w1410_l1000 pc_w1410_l1000 0 dc 0 ac 1
xc_w1410_l1000 pc_w1410_l1000 pc_w1410_l1000 0 sky130_fd_pr__res_xhigh_po_1p41 l=1
vc_w1410_l2000 pc_w1410_l2000 0 dc 0 ac 1
xc_w1410_l2000 pc_w1410_l2000 pc_w1410_l2000 0 sky130_fd_pr__res_xhigh_po_1p41 l=2
vc_w1410_l4000 pc_w1410_l4000 0 dc 0 ac 1
xc_w1410_l4000 pc_w1410_l4000 pc_w1410_l4000 0 sky130_fd_pr__res_xhigh_po_1p41 l=4
vc_w1410_l8000 pc_w1410_l8000 0 dc 0 ac 1
xc_w1410_l8000 pc_w1410_l8000 pc_w1410_l8000 0 sky130_fd_pr__res_xhigh_po_1p41 l=8
vc_w1410_l16000 pc_w1410_l16000 0 dc 0 ac 1
xc_w1410_l16000 pc_w1410_l16000 pc_w1410_l16000 0 sky130_fd_pr__res_xhigh_po_1p41 l=16
vc_w2850_l1000 pc_w2850_l1000 0 dc 0 ac 1
xc_w2850_l1000 pc_w2850_l1000 pc_w2850_l1000 0 sky130_fd_pr__res_xhigh_po_2p85 l=1
vc_w2850_l2000 pc_w2850_l2000 0 dc 0 ac 1
xc_w2850_l2000 pc_w2850_l2000 pc_w2850_l2000 0 sky130_fd_pr__res_xhigh_po_2p85 l=2
vc_w2850_l4000 pc_w2850_l4000 0 dc 0 ac 1
xc_w2850_l4000 pc_w2850_l4000 pc_w2850_l4000 0 sky130_fd_pr__res_xhigh_po_2p85 l=4
vc_w2850_l8000 pc_w2850_l8000 0 dc 0 ac 1
xc_w2850_l8000 pc_w2850_l8000 pc_w2850_l8000 0 sky130_fd_pr__res_xhigh_po_2p85 l=8
vc_w2850_l16000 pc_w2850_l16000 0 dc 0 ac 1
xc_w2850_l16000 pc_w2850_l16000 pc_w2850_l16000 0 sky130_fd_pr__res_xhigh_po_2p85 l=16
vc_w5730_l1000 pc_w5730_l1000 0 dc 0 ac 1
xc_w5730_l1000 pc_w5730_l1000 pc_w5730_l1000 0 sky130_fd_pr__res_xhigh_po_5p73 l=1
vc_w5730_l2000 pc_w5730_l2000 0 dc 0 ac 1
xc_w5730_l2000 pc_w5730_l2000 pc_w5730_l2000 0 sky130_fd_pr__res_xhigh_po_5p73 l=2
vc_w5730_l4000 pc_w5730_l4000 0 dc 0 ac 1
xc_w5730_l4000 pc_w5730_l4000 pc_w5730_l4000 0 sky130_fd_pr__res_xhigh_po_5p73 l=4
vc_w5730_l8000 pc_w5730_l8000 0 dc 0 ac 1
xc_w5730_l8000 pc_w5730_l8000 pc_w5730_l8000 0 sky130_fd_pr__res_xhigh_po_5p73 l=8
vc_w5730_l16000 pc_w5730_l16000 0 dc 0 ac 1
xc_w5730_l16000 pc_w5730_l16000 pc_w5730_l16000 0 sky130_fd_pr__res_xhigh_po_5p73 l=16

.control
set num_threads=1
set nfets = ( n_l150_w1000 n_l150_w2000 n_l150_w4000 n_l180_w1000 n_l180_w2000 n_l180_w4000 n_l250_w1000 n_l250_w2000 n_l250_w4000 n_l500_w1000 n_l500_w2000 n_l500_w4000 n_l1000_w1000 n_l1000_w2000 n_l1000_w4000 )
set lvts = ( lvt_l150_w630 lvt_l150_w1000 lvt_l150_w2000 lvt_l150_w3000 lvt_l150_w5000 lvt_l200_w630 lvt_l200_w1000 lvt_l200_w2000 lvt_l200_w3000 lvt_l200_w5000 lvt_l250_w630 lvt_l250_w1000 lvt_l250_w2000 lvt_l250_w3000 lvt_l250_w5000 )
set ncaps = ( n_l150_w2000 n_l180_w2000 n_l250_w2000 n_l500_w2000 n_l1000_w2000 )
set lvtcaps = ( lvt_l150_w2000 lvt_l200_w2000 lvt_l250_w2000 )
set resistors = ( w350_l1000 w350_l2000 w350_l4000 w350_l8000 w350_l16000 w690_l1000 w690_l2000 w690_l4000 w690_l8000 w690_l16000 w1410_l1000 w1410_l2000 w1410_l4000 w1410_l8000 w1410_l16000 w2850_l1000 w2850_l2000 w2850_l4000 w2850_l8000 w2850_l16000 w5730_l1000 w5730_l2000 w5730_l4000 w5730_l8000 w5730_l16000 )

save all
foreach dev $nfets
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[id] @m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev $lvts
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id] @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach dev $ncaps
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgg] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgs] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgb] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
end
foreach dev $lvtcaps
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgb] @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgdo]
end

foreach celsius -10 27 85
  set temp = $celsius

  * drain current and vdsat, vds 0.6 V
  alter vdrain dc=0.6
  dc vgate 0 1.8 0.01 vbulk 0 -0.8 -0.2
  let vgs = v(g)
  let vsb = -v(b)
  echo sweep vgs $celsius = $&vgs
  echo sweep vsb $celsius = $&vsb
  foreach dev $nfets
    let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8[id]
    let vdsat = @m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    echo id $dev $celsius = $&id
    echo vdsat $dev $celsius = $&vdsat
  end
  foreach dev $lvts
    let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
    let vdsat = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    echo id $dev $celsius = $&id
    echo vdsat $dev $celsius = $&vdsat
  end
  destroy all

  * the same sweeps at vds 0.25 V and 1.0 V for the drain dependence
  foreach drain 0.25 1.0
    alter vdrain dc=$drain
    dc vgate 0 1.8 0.01 vbulk 0 -0.8 -0.2
    let vds = v(d)
    echo eta_sweep vds$drain $celsius = $&vds
    foreach dev $nfets
      let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8[id]
      let vdsat = @m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      echo eta_id {$dev}_vds$drain $celsius = $&id
      echo eta_vdsat {$dev}_vds$drain $celsius = $&vdsat
    end
    foreach dev $lvts
      let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
      let vdsat = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      echo eta_id {$dev}_vds$drain $celsius = $&id
      echo eta_vdsat {$dev}_vds$drain $celsius = $&vdsat
    end
    destroy all
  end
  alter vdrain dc=0.6

  * intrinsic cgs and cgb and the overlap, vds 0.6 V, vsb 0.3 V
  alter vbulk dc=-0.3
  dc vgate 0 1.8 0.01
  let vgs = v(g)
  echo sweep vgs_cap $celsius = $&vgs
  foreach dev $ncaps
    let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8[id]
    let cgs = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgs]
    let cgb = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgb]
    let cgdo = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
    echo id_cap $dev $celsius = $&id
    echo cgs $dev $celsius = $&cgs
    echo cgb $dev $celsius = $&cgb
    echo cgdo $dev $celsius = $&cgdo
  end
  foreach dev $lvtcaps
    let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
    let cgs = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgs]
    let cgb = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgb]
    let cgdo = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgdo]
    echo id_cap $dev $celsius = $&id
    echo cgs $dev $celsius = $&cgs
    echo cgb $dev $celsius = $&cgb
    echo cgdo $dev $celsius = $&cgdo
  end
  destroy all

  * intrinsic cgg in triode: vgs 1.8 V, vds 0, vsb 0
  alter vgate dc=1.8
  alter vdrain dc=0
  alter vbulk dc=0
  op
  foreach dev $ncaps
    let cgg = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgg]
    echo cgg $dev $celsius = $&cgg
  end
  foreach dev $lvtcaps
    let cgg = @m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgg]
    echo cgg $dev $celsius = $&cgg
  end

  * res_xhigh_po: DC resistance, then the capacitance at 500 MHz
  foreach res $resistors
    let ohm = 0.05 / abs(i(vr_{$res}))
    echo ohm r_{$res} $celsius = $&ohm
  end
  destroy all
  ac lin 1 500e6 500e6
  foreach res $resistors
    let farad = abs(imag(i(vc_{$res}))) / (2 * pi * 500e6)
    echo farad c_{$res} $celsius = $&farad
  end
  destroy all
  alter vgate dc=0
end
.endc

.end
