* Written by benches/loop_divider_state.tcl from loop_divider_state.sp (N = 29)
* at the typical corner on the netlists of commit 5f32b1f
.ic v(xdut.xmmd.ck3)=1.200002e+00
.ic v(xdut.xmmd.divn)=1.200000e+00
.ic v(xdut.xmmd.divq)=5.430735e-08
.ic v(xdut.xmmd.mi1n)=2.499927e+00
.ic v(xdut.xmmd.mi1p)=2.132141e+00
.ic v(xdut.xmmd.mi2n)=2.499699e+00
.ic v(xdut.xmmd.mi2p)=2.138223e+00
.ic v(xdut.xmmd.mo1n)=2.499986e+00
.ic v(xdut.xmmd.mo1p)=2.132182e+00
.ic v(xdut.xmmd.mox)=6.015476e-08
.ic v(xdut.xmmd.o1n)=2.499719e+00
.ic v(xdut.xmmd.o1p)=2.131997e+00
.ic v(xdut.xmmd.o2n)=2.132149e+00
.ic v(xdut.xmmd.o2p)=2.499872e+00
.ic v(xdut.xmmd.o3)=1.944645e-06
.ic v(xdut.xmmd.o3b)=1.200000e+00
.ic v(xdut.xmmd.o4)=-2.89151e-07
.ic v(xdut.xmmd.xc1.ckpl)=1.551869e+00
.ic v(xdut.xmmd.xc1.ckpl2)=1.209779e+00
.ic v(xdut.xmmd.xc1.cm)=1.220719e+00
.ic v(xdut.xmmd.xc1.co)=1.221097e+00
.ic v(xdut.xmmd.xc1.e1h)=1.687105e+00
.ic v(xdut.xmmd.xc1.e1t)=1.747634e+00
.ic v(xdut.xmmd.xc1.e2h)=1.889902e+00
.ic v(xdut.xmmd.xc1.e2t)=1.687111e+00
.ic v(xdut.xmmd.xc1.e3h)=1.687090e+00
.ic v(xdut.xmmd.xc1.e3t)=1.901895e+00
.ic v(xdut.xmmd.xc1.e4h)=1.880201e+00
.ic v(xdut.xmmd.xc1.e4t)=1.687342e+00
.ic v(xdut.xmmd.xc1.eb0)=1.427387e-01
.ic v(xdut.xmmd.xc1.em)=1.680024e+00
.ic v(xdut.xmmd.xc1.eo)=1.680373e+00
.ic v(xdut.xmmd.xc1.nb)=9.143330e-01
.ic v(xdut.xmmd.xc1.pbm)=5.977234e-02
.ic v(xdut.xmmd.xc1.pbx)=1.914248e+00
.ic v(xdut.xmmd.xc1.q1n)=2.499100e+00
.ic v(xdut.xmmd.xc1.q1p)=2.223716e+00
.ic v(xdut.xmmd.xc1.q2n)=2.499671e+00
.ic v(xdut.xmmd.xc1.q2p)=2.223651e+00
.ic v(xdut.xmmd.xc1.q3n)=2.498879e+00
.ic v(xdut.xmmd.xc1.q3p)=2.223505e+00
.ic v(xdut.xmmd.xc1.r1)=1.031300e-01
.ic v(xdut.xmmd.xc1.r2)=1.031300e-01
.ic v(xdut.xmmd.xc1.r3)=1.031300e-01
.ic v(xdut.xmmd.xc1.r4)=1.031300e-01
.ic v(xdut.xmmd.xc1.rm)=9.711674e-02
.ic v(xdut.xmmd.xc1.ro)=9.711076e-02
.ic v(xdut.xmmd.xc1.sn)=2.488630e+00
.ic v(xdut.xmmd.xc1.sp)=2.235245e+00
.ic v(xdut.xmmd.xc1.t1)=7.405447e-01
.ic v(xdut.xmmd.xc1.t2)=7.405447e-01
.ic v(xdut.xmmd.xc1.t3)=7.405471e-01
.ic v(xdut.xmmd.xc1.t4)=7.405445e-01
.ic v(xdut.xmmd.xc1.vref)=2.363102e+00
.ic v(xdut.xmmd.xc1.xcb.1)=9.143330e-01
.ic v(xdut.xmmd.xc1.xcr.1)=2.363102e+00
.ic v(xdut.xmmd.xc1.xq1a.s1)=7.585532e-09
.ic v(xdut.xmmd.xc1.xq1a.t)=2.697363e-01
.ic v(xdut.xmmd.xc1.xq1b.s1)=1.843288e-08
.ic v(xdut.xmmd.xc1.xq1b.t)=1.879884e-02
.ic v(xdut.xmmd.xc1.xq1c.s1)=3.279167e-08
.ic v(xdut.xmmd.xc1.xq1c.t)=2.400939e-01
.ic v(xdut.xmmd.xc1.xq1d.s1)=5.102232e-08
.ic v(xdut.xmmd.xc1.xq1d.t)=3.962634e-01
.ic v(xdut.xmmd.xc1.xq1e.s1)=5.360778e-06
.ic v(xdut.xmmd.xc1.xq1e.t)=8.099327e-01
.ic v(xdut.xmmd.xc1.xq1f.s1)=1.076930e-07
.ic v(xdut.xmmd.xc1.xq1f.t)=1.116807e+00
.ic v(xdut.xmmd.xc1.xq1r.s1)=3.254757e-08
.ic v(xdut.xmmd.xc1.xq1r.t)=2.790732e-01
.ic v(xdut.xmmd.xc1.xq1t.s1)=3.615581e-08
.ic v(xdut.xmmd.xc1.xq1t.t)=1.330558e+00
.ic v(xdut.xmmd.xc1.xq2a.s1)=-3.34761e-08
.ic v(xdut.xmmd.xc1.xq2a.t)=2.452188e-01
.ic v(xdut.xmmd.xc1.xq2b.s1)=6.548567e-08
.ic v(xdut.xmmd.xc1.xq2b.t)=4.027580e-01
.ic v(xdut.xmmd.xc1.xq2c.s1)=-3.41915e-08
.ic v(xdut.xmmd.xc1.xq2c.t)=2.609622e-01
.ic v(xdut.xmmd.xc1.xq2d.s1)=2.514419e-08
.ic v(xdut.xmmd.xc1.xq2d.t)=2.329305e-01
.ic v(xdut.xmmd.xc1.xq2e.s1)=1.074670e-07
.ic v(xdut.xmmd.xc1.xq2e.t)=1.116796e+00
.ic v(xdut.xmmd.xc1.xq2f.s1)=5.670324e-06
.ic v(xdut.xmmd.xc1.xq2f.t)=8.674967e-01
.ic v(xdut.xmmd.xc1.xq2t.s1)=3.615587e-08
.ic v(xdut.xmmd.xc1.xq2t.t)=1.330625e+00
.ic v(xdut.xmmd.xc1.xq3a.s1)=4.757819e-08
.ic v(xdut.xmmd.xc1.xq3a.t)=3.591525e-01
.ic v(xdut.xmmd.xc1.xq3b.s1)=5.827376e-08
.ic v(xdut.xmmd.xc1.xq3b.t)=1.112991e-01
.ic v(xdut.xmmd.xc1.xq3c.s1)=1.352436e-10
.ic v(xdut.xmmd.xc1.xq3c.t)=1.264531e-02
.ic v(xdut.xmmd.xc1.xq3d.s1)=8.460320e-08
.ic v(xdut.xmmd.xc1.xq3d.t)=6.192167e-01
.ic v(xdut.xmmd.xc1.xq3e.s1)=5.310720e-06
.ic v(xdut.xmmd.xc1.xq3e.t)=8.758764e-01
.ic v(xdut.xmmd.xc1.xq3f.s1)=5.359425e-08
.ic v(xdut.xmmd.xc1.xq3f.t)=1.119411e+00
.ic v(xdut.xmmd.xc1.xq3r.s1)=-9.52487e-11
.ic v(xdut.xmmd.xc1.xq3r.t)=1.828915e-02
.ic v(xdut.xmmd.xc1.xq3t.s1)=3.604749e-08
.ic v(xdut.xmmd.xc1.xq3t.t)=1.330635e+00
.ic v(xdut.xmmd.xc1.xq4a.s1)=9.509918e-09
.ic v(xdut.xmmd.xc1.xq4a.t)=6.298033e-01
.ic v(xdut.xmmd.xc1.xq4b.s1)=-1.21946e-08
.ic v(xdut.xmmd.xc1.xq4b.t)=6.810416e-06
.ic v(xdut.xmmd.xc1.xq4c.s1)=-8.08393e-09
.ic v(xdut.xmmd.xc1.xq4c.t)=1.435689e-02
.ic v(xdut.xmmd.xc1.xq4d.s1)=-3.23658e-08
.ic v(xdut.xmmd.xc1.xq4d.t)=4.923552e-01
.ic v(xdut.xmmd.xc1.xq4e.s1)=5.110941e-08
.ic v(xdut.xmmd.xc1.xq4e.t)=1.116572e+00
.ic v(xdut.xmmd.xc1.xq4f.s1)=5.461077e-06
.ic v(xdut.xmmd.xc1.xq4f.t)=8.614155e-01
.ic v(xdut.xmmd.xc1.xq4r.s1)=-7.18184e-09
.ic v(xdut.xmmd.xc1.xq4r.t)=2.371772e-02
.ic v(xdut.xmmd.xc1.xq4t.s1)=3.618020e-08
.ic v(xdut.xmmd.xc1.xq4t.t)=1.330615e+00
.ic v(xdut.xmmd.xc1.xqb0.s1)=-9.40311e-09
.ic v(xdut.xmmd.xc1.xqb0.t)=4.248936e-01
.ic v(xdut.xmmd.xc1.xqen.s1)=1.517221e-09
.ic v(xdut.xmmd.xc1.xqen.t)=1.363887e+00
.ic v(xdut.xmmd.xc1.xqep.s1)=-6.72635e-10
.ic v(xdut.xmmd.xc1.xqep.t)=1.364612e+00
.ic v(xdut.xmmd.xc1.xqma.s1)=-4.41801e-10
.ic v(xdut.xmmd.xc1.xqma.t)=2.581720e-02
.ic v(xdut.xmmd.xc1.xqmb.s1)=2.679844e-08
.ic v(xdut.xmmd.xc1.xqmb.t)=1.156882e+00
.ic v(xdut.xmmd.xc1.xqmt.s1)=3.777389e-08
.ic v(xdut.xmmd.xc1.xqmt.t)=2.932768e+00
.ic v(xdut.xmmd.xc1.xqoa.s1)=-2.32076e-08
.ic v(xdut.xmmd.xc1.xqoa.t)=5.321983e-01
.ic v(xdut.xmmd.xc1.xqob.s1)=4.670671e-08
.ic v(xdut.xmmd.xc1.xqob.t)=6.646989e-01
.ic v(xdut.xmmd.xc1.xqot.s1)=2.767634e-08
.ic v(xdut.xmmd.xc1.xqot.t)=2.923729e+00
.ic v(xdut.xmmd.xc1.xrb0.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xre1.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xre2.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xre3.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xre4.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrem.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xren.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xreo.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrep.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrib.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl1n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl1p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl2n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl2p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl3n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl3p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl4n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrl4p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrlmn.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrlmp.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrlon.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrlop.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrm1.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrm2.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrp1.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrp2.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrsm.dt)=0.000000e+00
.ic v(xdut.xmmd.xc1.xrso.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.ckpl)=1.338646e+00
.ic v(xdut.xmmd.xc2.ckpl2)=1.698700e+00
.ic v(xdut.xmmd.xc2.cm)=1.219712e+00
.ic v(xdut.xmmd.xc2.co)=1.220200e+00
.ic v(xdut.xmmd.xc2.e1h)=1.887981e+00
.ic v(xdut.xmmd.xc2.e1t)=1.686848e+00
.ic v(xdut.xmmd.xc2.e2h)=1.686604e+00
.ic v(xdut.xmmd.xc2.e2t)=1.888021e+00
.ic v(xdut.xmmd.xc2.e3h)=1.889090e+00
.ic v(xdut.xmmd.xc2.e3t)=1.687915e+00
.ic v(xdut.xmmd.xc2.e4h)=1.678168e+00
.ic v(xdut.xmmd.xc2.e4t)=1.904916e+00
.ic v(xdut.xmmd.xc2.eb0)=1.427245e-01
.ic v(xdut.xmmd.xc2.em)=1.678957e+00
.ic v(xdut.xmmd.xc2.eo)=1.679433e+00
.ic v(xdut.xmmd.xc2.nb)=9.143161e-01
.ic v(xdut.xmmd.xc2.pbm)=2.504760e+00
.ic v(xdut.xmmd.xc2.pbx)=2.502908e+00
.ic v(xdut.xmmd.xc2.q1n)=2.498157e+00
.ic v(xdut.xmmd.xc2.q1p)=2.225013e+00
.ic v(xdut.xmmd.xc2.q2n)=2.223131e+00
.ic v(xdut.xmmd.xc2.q2p)=2.498712e+00
.ic v(xdut.xmmd.xc2.q3n)=2.497824e+00
.ic v(xdut.xmmd.xc2.q3p)=2.224855e+00
.ic v(xdut.xmmd.xc2.r1)=1.033497e-01
.ic v(xdut.xmmd.xc2.r2)=1.033497e-01
.ic v(xdut.xmmd.xc2.r3)=1.033497e-01
.ic v(xdut.xmmd.xc2.r4)=1.033497e-01
.ic v(xdut.xmmd.xc2.rm)=9.710438e-02
.ic v(xdut.xmmd.xc2.ro)=9.710142e-02
.ic v(xdut.xmmd.xc2.sn)=2.490001e+00
.ic v(xdut.xmmd.xc2.sp)=2.232613e+00
.ic v(xdut.xmmd.xc2.t1)=8.870513e-01
.ic v(xdut.xmmd.xc2.t2)=8.871179e-01
.ic v(xdut.xmmd.xc2.t3)=8.871254e-01
.ic v(xdut.xmmd.xc2.t4)=8.871088e-01
.ic v(xdut.xmmd.xc2.vref)=2.361548e+00
.ic v(xdut.xmmd.xc2.xcb.1)=9.143161e-01
.ic v(xdut.xmmd.xc2.xcr.1)=2.361548e+00
.ic v(xdut.xmmd.xc2.xq1a.s1)=5.179978e-08
.ic v(xdut.xmmd.xc2.xq1a.t)=3.574987e-01
.ic v(xdut.xmmd.xc2.xq1b.s1)=1.867093e-08
.ic v(xdut.xmmd.xc2.xq1b.t)=5.646881e-03
.ic v(xdut.xmmd.xc2.xq1c.s1)=-3.26525e-08
.ic v(xdut.xmmd.xc2.xq1c.t)=2.976358e-01
.ic v(xdut.xmmd.xc2.xq1d.s1)=1.132616e-08
.ic v(xdut.xmmd.xc2.xq1d.t)=2.050658e-01
.ic v(xdut.xmmd.xc2.xq1e.s1)=9.771291e-08
.ic v(xdut.xmmd.xc2.xq1e.t)=8.606691e-01
.ic v(xdut.xmmd.xc2.xq1f.s1)=5.758492e-06
.ic v(xdut.xmmd.xc2.xq1f.t)=7.462405e-01
.ic v(xdut.xmmd.xc2.xq1r.s1)=-3.42477e-08
.ic v(xdut.xmmd.xc2.xq1r.t)=3.487757e-01
.ic v(xdut.xmmd.xc2.xq1t.s1)=3.010825e-08
.ic v(xdut.xmmd.xc2.xq1t.t)=1.645064e+00
.ic v(xdut.xmmd.xc2.xq2a.s1)=-3.27258e-09
.ic v(xdut.xmmd.xc2.xq2a.t)=3.007046e-01
.ic v(xdut.xmmd.xc2.xq2b.s1)=2.869623e-08
.ic v(xdut.xmmd.xc2.xq2b.t)=2.076070e-01
.ic v(xdut.xmmd.xc2.xq2c.s1)=4.326900e-08
.ic v(xdut.xmmd.xc2.xq2c.t)=3.507808e-01
.ic v(xdut.xmmd.xc2.xq2d.s1)=2.440643e-08
.ic v(xdut.xmmd.xc2.xq2d.t)=2.754180e-01
.ic v(xdut.xmmd.xc2.xq2e.s1)=5.758360e-06
.ic v(xdut.xmmd.xc2.xq2e.t)=7.462365e-01
.ic v(xdut.xmmd.xc2.xq2f.s1)=9.593616e-08
.ic v(xdut.xmmd.xc2.xq2f.t)=9.327542e-01
.ic v(xdut.xmmd.xc2.xq2t.s1)=2.731607e-08
.ic v(xdut.xmmd.xc2.xq2t.t)=1.645165e+00
.ic v(xdut.xmmd.xc2.xq3a.s1)=6.171597e-08
.ic v(xdut.xmmd.xc2.xq3a.t)=4.595212e-01
.ic v(xdut.xmmd.xc2.xq3b.s1)=2.732839e-08
.ic v(xdut.xmmd.xc2.xq3b.t)=1.345631e-01
.ic v(xdut.xmmd.xc2.xq3c.s1)=-2.00106e-08
.ic v(xdut.xmmd.xc2.xq3c.t)=2.221105e-02
.ic v(xdut.xmmd.xc2.xq3d.s1)=1.365240e-08
.ic v(xdut.xmmd.xc2.xq3d.t)=4.779046e-01
.ic v(xdut.xmmd.xc2.xq3e.s1)=5.284622e-08
.ic v(xdut.xmmd.xc2.xq3e.t)=9.408036e-01
.ic v(xdut.xmmd.xc2.xq3f.s1)=5.546328e-06
.ic v(xdut.xmmd.xc2.xq3f.t)=7.476390e-01
.ic v(xdut.xmmd.xc2.xq3r.s1)=-1.97251e-08
.ic v(xdut.xmmd.xc2.xq3r.t)=2.792401e-02
.ic v(xdut.xmmd.xc2.xq3t.s1)=2.711484e-08
.ic v(xdut.xmmd.xc2.xq3t.t)=1.645169e+00
.ic v(xdut.xmmd.xc2.xq4a.s1)=3.747683e-08
.ic v(xdut.xmmd.xc2.xq4a.t)=2.860716e-01
.ic v(xdut.xmmd.xc2.xq4b.s1)=4.113617e-08
.ic v(xdut.xmmd.xc2.xq4b.t)=2.093253e-01
.ic v(xdut.xmmd.xc2.xq4c.s1)=1.389768e-09
.ic v(xdut.xmmd.xc2.xq4c.t)=8.602835e-05
.ic v(xdut.xmmd.xc2.xq4d.s1)=7.195410e-08
.ic v(xdut.xmmd.xc2.xq4d.t)=6.444825e-01
.ic v(xdut.xmmd.xc2.xq4e.s1)=4.699101e-06
.ic v(xdut.xmmd.xc2.xq4e.t)=7.613466e-01
.ic v(xdut.xmmd.xc2.xq4f.s1)=4.849838e-08
.ic v(xdut.xmmd.xc2.xq4f.t)=9.239667e-01
.ic v(xdut.xmmd.xc2.xq4r.s1)=1.192022e-09
.ic v(xdut.xmmd.xc2.xq4r.t)=3.901924e-03
.ic v(xdut.xmmd.xc2.xq4t.s1)=2.697167e-08
.ic v(xdut.xmmd.xc2.xq4t.t)=1.645169e+00
.ic v(xdut.xmmd.xc2.xqb0.s1)=-4.62280e-09
.ic v(xdut.xmmd.xc2.xqb0.t)=4.248464e-01
.ic v(xdut.xmmd.xc2.xqen.s1)=-2.46465e-09
.ic v(xdut.xmmd.xc2.xqen.t)=1.304680e+00
.ic v(xdut.xmmd.xc2.xqep.s1)=3.499380e-09
.ic v(xdut.xmmd.xc2.xqep.t)=1.313584e+00
.ic v(xdut.xmmd.xc2.xqma.s1)=-1.23535e-08
.ic v(xdut.xmmd.xc2.xqma.t)=4.339728e-02
.ic v(xdut.xmmd.xc2.xqmb.s1)=1.556858e-08
.ic v(xdut.xmmd.xc2.xqmb.t)=1.138806e+00
.ic v(xdut.xmmd.xc2.xqmt.s1)=-1.96370e-09
.ic v(xdut.xmmd.xc2.xqmt.t)=2.932930e+00
.ic v(xdut.xmmd.xc2.xqoa.s1)=3.481948e-08
.ic v(xdut.xmmd.xc2.xqoa.t)=6.813193e-01
.ic v(xdut.xmmd.xc2.xqob.s1)=-2.20081e-08
.ic v(xdut.xmmd.xc2.xqob.t)=5.078658e-01
.ic v(xdut.xmmd.xc2.xqot.s1)=7.796342e-08
.ic v(xdut.xmmd.xc2.xqot.t)=2.928401e+00
.ic v(xdut.xmmd.xc2.xrb0.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xre1.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xre2.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xre3.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xre4.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrem.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xren.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xreo.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrep.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrib.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl1n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl1p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl2n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl2p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl3n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl3p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl4n.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrl4p.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrlmn.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrlmp.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrlon.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrlop.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrm1.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrm2.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrp1.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrp2.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrsm.dt)=0.000000e+00
.ic v(xdut.xmmd.xc2.xrso.dt)=0.000000e+00
.ic v(xdut.xmmd.xc3.a1)=1.334512e+00
.ic v(xdut.xmmd.xc3.a2)=3.946431e-06
.ic v(xdut.xmmd.xc3.a3)=4.698774e-09
.ic v(xdut.xmmd.xc3.a4)=8.368708e-01
.ic v(xdut.xmmd.xc3.ckb)=3.480185e-06
.ic v(xdut.xmmd.xc3.m1)=1.200001e+00
.ic v(xdut.xmmd.xc3.m2)=-1.79115e-01
.ic v(xdut.xmmd.xc3.m3)=8.394379e-01
.ic v(xdut.xmmd.xc3.m4)=3.517517e-08
.ic v(xdut.xmmd.xc3.qab)=1.199980e+00
.ic v(xdut.xmmd.xc3.qmb)=1.274816e+00
.ic v(xdut.xmmd.xc3.qsb)=1.199978e+00
.ic v(xdut.xmmd.xc3.s1)=1.200000e+00
.ic v(xdut.xmmd.xc3.s2)=4.509262e-01
.ic v(xdut.xmmd.xc3.s3)=1.765324e-08
.ic v(xdut.xmmd.xc3.s4)=2.793789e-06
.ic v(xdut.xmmd.xc3.s5)=8.364459e-01
.ic v(xdut.xmmd.xc3.xa)=7.864604e-06
.ic v(xdut.xmmd.xc3.xm)=1.200001e+00
.ic v(xdut.xmmd.xc3.xs)=7.038479e-01
.ic v(xdut.xmmd.xc3.ya)=-2.49429e-02
.ic v(xdut.xmmd.xc3.ym)=1.199961e+00
.ic v(xdut.xmmd.xc3.ys)=1.331905e-05
.ic v(xdut.xmmd.xc4.a1)=3.788384e-01
.ic v(xdut.xmmd.xc4.a2)=1.970669e-05
.ic v(xdut.xmmd.xc4.a3)=-1.77434e-01
.ic v(xdut.xmmd.xc4.a4)=2.694693e-08
.ic v(xdut.xmmd.xc4.ckb)=1.200007e+00
.ic v(xdut.xmmd.xc4.m1)=1.200000e+00
.ic v(xdut.xmmd.xc4.m2)=8.839448e-01
.ic v(xdut.xmmd.xc4.m3)=4.568306e-06
.ic v(xdut.xmmd.xc4.m4)=8.401304e-01
.ic v(xdut.xmmd.xc4.qab)=1.246956e+00
.ic v(xdut.xmmd.xc4.qmb)=1.199980e+00
.ic v(xdut.xmmd.xc4.qsb)=1.292586e+00
.ic v(xdut.xmmd.xc4.s1)=1.200021e+00
.ic v(xdut.xmmd.xc4.s2)=7.007900e-08
.ic v(xdut.xmmd.xc4.s3)=4.495958e-08
.ic v(xdut.xmmd.xc4.s4)=8.383521e-01
.ic v(xdut.xmmd.xc4.s5)=3.484638e-08
.ic v(xdut.xmmd.xc4.xa)=4.096173e-05
.ic v(xdut.xmmd.xc4.xm)=8.755231e-01
.ic v(xdut.xmmd.xc4.xs)=1.200032e+00
.ic v(xdut.xmmd.xc4.ya)=1.199984e+00
.ic v(xdut.xmmd.xc4.ym)=1.303101e-05
.ic v(xdut.xmmd.xc4.ys)=1.199959e+00
.ic v(xdut.xmmd.xck3.eb0)=1.469474e-01
.ic v(xdut.xmmd.xck3.in1)=1.362549e+00
.ic v(xdut.xmmd.xck3.in2)=5.925208e-01
.ic v(xdut.xmmd.xck3.ip1)=1.723555e+00
.ic v(xdut.xmmd.xck3.ip2)=9.402873e-01
.ic v(xdut.xmmd.xck3.nb)=9.193484e-01
.ic v(xdut.xmmd.xck3.pb)=1.370872e+00
.ic v(xdut.xmmd.xck3.pc)=4.741965e-01
.ic v(xdut.xmmd.xck3.ps)=1.917678e+00
.ic v(xdut.xmmd.xck3.rpb)=1.472157e-01
.ic v(xdut.xmmd.xck3.sa)=5.363361e-01
.ic v(xdut.xmmd.xck3.sb)=7.742144e-01
.ic v(xdut.xmmd.xck3.xqb0.s1)=3.728732e-10
.ic v(xdut.xmmd.xck3.xqb0.t)=4.378871e-01
.ic v(xdut.xmmd.xck3.xqfn1.s1)=2.536784e-09
.ic v(xdut.xmmd.xck3.xqfn1.t)=5.524649e-01
.ic v(xdut.xmmd.xck3.xqfn2.s1)=1.972563e-09
.ic v(xdut.xmmd.xck3.xqfn2.t)=2.681331e-01
.ic v(xdut.xmmd.xck3.xqfp1.s1)=-5.97592e-10
.ic v(xdut.xmmd.xck3.xqfp1.t)=5.423712e-01
.ic v(xdut.xmmd.xck3.xqfp2.s1)=1.904542e-10
.ic v(xdut.xmmd.xck3.xqfp2.t)=2.585782e-01
.ic v(xdut.xmmd.xck3.xqpb.s1)=-1.10406e-10
.ic v(xdut.xmmd.xck3.xqpb.t)=6.946691e-01
.ic v(xdut.xmmd.xck3.xrb0.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.xrfn1.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.xrfn2.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.xrfp1.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.xrfp2.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.xrib.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.xrpb.dt)=0.000000e+00
.ic v(xdut.xmmd.xck3.y)=1.711295e-07
.ic v(xdut.xmmd.xck3.z)=1.172681e+00
.ic v(xdut.xmmd.xdbuf.net1)=9.826201e-08
.ic v(xdut.xmmd.xdflop.clkneg)=9.045129e-08
.ic v(xdut.xmmd.xdflop.clkpos)=1.200002e+00
.ic v(xdut.xmmd.xdflop.db)=1.200000e+00
.ic v(xdut.xmmd.xdflop.net1)=1.200000e+00
.ic v(xdut.xmmd.xdflop.net10)=2.110297e-08
.ic v(xdut.xmmd.xdflop.net11)=2.012486e-08
.ic v(xdut.xmmd.xdflop.net12)=8.946346e-09
.ic v(xdut.xmmd.xdflop.net2)=1.199994e+00
.ic v(xdut.xmmd.xdflop.net3)=1.374223e+00
.ic v(xdut.xmmd.xdflop.net4)=5.982386e-06
.ic v(xdut.xmmd.xdflop.net5)=9.678511e-06
.ic v(xdut.xmmd.xdflop.net6)=1.199933e+00
.ic v(xdut.xmmd.xdflop.net7)=1.199967e+00
.ic v(xdut.xmmd.xdflop.net8)=1.751617e-08
.ic v(xdut.xmmd.xdflop.net9)=8.248373e-01
.ic v(xdut.xmmd.xdor.net2)=1.200000e+00
.ic v(xdut.xmmd.xdor.net3)=1.200000e+00
.ic v(xdut.xmmd.xmi2.inb)=1.200000e+00
.ic v(xdut.xmmd.xmi2.nb)=4.678709e-01
.ic v(xdut.xmmd.xmi2.ns)=2.594339e-01
.ic v(xdut.xmmd.xmi2.xcb.1)=4.678709e-01
.ic v(xdut.xmmd.xmi2.xrib.dt)=0.000000e+00
.ic v(xdut.xmmd.xmi2.xrln.dt)=0.000000e+00
.ic v(xdut.xmmd.xmi2.xrlp.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.eb0)=1.469474e-01
.ic v(xdut.xmmd.xmo2.in1)=1.723577e+00
.ic v(xdut.xmmd.xmo2.in2)=9.402687e-01
.ic v(xdut.xmmd.xmo2.ip1)=1.362574e+00
.ic v(xdut.xmmd.xmo2.ip2)=5.925878e-01
.ic v(xdut.xmmd.xmo2.nb)=9.193484e-01
.ic v(xdut.xmmd.xmo2.pb)=1.370871e+00
.ic v(xdut.xmmd.xmo2.pc)=6.881709e-01
.ic v(xdut.xmmd.xmo2.ps)=1.917712e+00
.ic v(xdut.xmmd.xmo2.rpb)=1.472157e-01
.ic v(xdut.xmmd.xmo2.sa)=7.742014e-01
.ic v(xdut.xmmd.xmo2.sb)=5.363840e-01
.ic v(xdut.xmmd.xmo2.xqb0.s1)=3.705484e-10
.ic v(xdut.xmmd.xmo2.xqb0.t)=4.378868e-01
.ic v(xdut.xmmd.xmo2.xqfn1.s1)=8.653659e-10
.ic v(xdut.xmmd.xmo2.xqfn1.t)=5.102467e-01
.ic v(xdut.xmmd.xmo2.xqfn2.s1)=1.552436e-09
.ic v(xdut.xmmd.xmo2.xqfn2.t)=2.176729e-01
.ic v(xdut.xmmd.xmo2.xqfp1.s1)=1.114453e-09
.ic v(xdut.xmmd.xmo2.xqfp1.t)=5.840334e-01
.ic v(xdut.xmmd.xmo2.xqfp2.s1)=5.890104e-10
.ic v(xdut.xmmd.xmo2.xqfp2.t)=3.105031e-01
.ic v(xdut.xmmd.xmo2.xqpb.s1)=4.037456e-11
.ic v(xdut.xmmd.xmo2.xqpb.t)=6.946718e-01
.ic v(xdut.xmmd.xmo2.xrb0.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.xrfn1.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.xrfn2.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.xrfp1.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.xrfp2.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.xrib.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.xrpb.dt)=0.000000e+00
.ic v(xdut.xmmd.xmo2.y)=1.200000e+00
.ic v(xdut.xmmd.xmo2.z)=3.343750e-02
