div23_cml bench, one cell clocked through 50 ohm and loaded by a second cell
.param fin=5e9 pbit=0
.param tedge={0.15/fin}

* SUPPLIES AND BIAS
Vvcc vcc 0 {vcc}
Vdut vcc vccd 0
Ibias1 vcc ibd 50u
Ibias2 vcc ibn 50u

* CLOCK
* A cmlbuf output sits 0.2 V below VCC with 0.35 V on each side.
Vckp ckps 0 PULSE({vcc-0.375} {vcc-0.025} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vckn ckns 0 PULSE({vcc-0.025} {vcc-0.375} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rckp ckps ckp 50
Rckn ckns ckn 50

* PROGRAM BITS
Vp pd 0 {vdd*pbit}
Vmip mipn 0 {vcc}
Vmin minn 0 {vcc-0.4}

* CELLS
* The next cell has its own MI held active and P low, so the pair divides by 4 + P.
Xdut ckp ckn mip min pd mop mon op on ibd vccd 0 div23_cml
Xnext op on mipn minn 0 mip min nop non ibn vcc 0 div23_cml

* PIN LOADS
XC1 mop 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC2 mon 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC3 op 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC4 on 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC5 mip 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC6 min 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC7 nop 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC8 non 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1

.control
set num_threads=1
option method=trap

* BOTH MODULI AT 5 GHZ
let tstep = 1/(50*5e9)
let tmax = tstep/2
let tstop = 44/5e9
tran $&tstep $&tstop 0 $&tmax
let dn = v(nop)-v(non)
let tpair0 = 0
meas tran tpair0 trig dn val=0 rise=3 targ dn val=0 rise=7
let ratio_p0 = tpair0*5e9/4-2
print ratio_p0

alterparam pbit = 1
reset
tran $&tstep $&tstop 0 $&tmax
let dn = v(nop)-v(non)
let dm = v(mop)-v(mon)
let tpair1 = 0
meas tran tpair1 trig dn val=0 rise=3 targ dn val=0 rise=7
let ratio_p1 = tpair1*5e9/4-2
print ratio_p1
let mohigh5 = 0
meas tran mohigh5 trig dm val=0 rise=4 targ dm val=0 fall=4
let mo_width_periods_5g = mohigh5*5e9
print mo_width_periods_5g
let pdut = (i(Vdut)+50e-6)*v(vcc)
meas tran pavg avg pdut from=2.4e-9 to=8.8e-9
let power_mw = pavg*1e3
print power_mw
meas tran ibmin min v(ibd) from=2.4e-9 to=8.8e-9
let ib_pin_v = ibmin
print ib_pin_v
let vce_max_v = 0
let x = vecmax(v(xdut.nb)-v(xdut.eb0))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vccd)-v(xdut.ckpl))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(vccd)-v(xdut.ckpl2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q1p)-v(xdut.e1t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q1p)-v(xdut.e1t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q1n)-v(xdut.e1t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q1n)-v(xdut.e1h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q1p)-v(xdut.e1h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e1t)-v(xdut.t1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e1h)-v(xdut.t1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.t1)-v(xdut.r1))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q2n)-v(xdut.e2t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q2p)-v(xdut.e2t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q2n)-v(xdut.e2h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q2p)-v(xdut.e2h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e2t)-v(xdut.t2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e2h)-v(xdut.t2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.t2)-v(xdut.r2))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q3p)-v(xdut.e3t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q3p)-v(xdut.e3t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q3n)-v(xdut.e3t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q3n)-v(xdut.e3h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.q3p)-v(xdut.e3h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e3t)-v(xdut.t3))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e3h)-v(xdut.t3))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.t3)-v(xdut.r3))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.sp)-v(xdut.e4t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.sp)-v(xdut.e4t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.sn)-v(xdut.e4t))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.sn)-v(xdut.e4h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.sp)-v(xdut.e4h))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e4t)-v(xdut.t4))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.e4h)-v(xdut.t4))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.t4)-v(xdut.r4))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(on)-v(xdut.eo))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(op)-v(xdut.eo))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.co)-v(xdut.ro))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(mon)-v(xdut.em))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(mop)-v(xdut.em))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
let x = vecmax(v(xdut.cm)-v(xdut.rm))
let vce_max_v = (vce_max_v+x+abs(vce_max_v-x))/2
print vce_max_v

* MODULUS PULSE AT THE CELL 2 RATE
alterparam fin = 2e9
reset
tran 10p 22n 0 5p
let dm = v(mop)-v(mon)
let mohigh2 = 0
meas tran mohigh2 trig dm val=0 rise=4 targ dm val=0 fall=4
let mo_width_periods = mohigh2*2e9
print mo_width_periods

* FREQUENCY SWEEP
* Frequencies in MHz are tried upwards, and the first one at which either modulus fails ends the sweep.
set fmax = 0
set ok = 1
foreach f 4000 5000 5500 6000 6500 7000 8000 9000 10000 12000
  if $ok = 1
    foreach b 0 1
      if $ok = 1
        alterparam fin = $f*1e6
        alterparam pbit = $b
        reset
        let tstep = 1/(50e6*$f)
        let tmax = tstep/2
        let tstop = 40/(1e6*$f)
        tran $&tstep $&tstop 0 $&tmax
        let dn = v(nop)-v(non)
        let ta$b$f = 0
        let tb$b$f = 0
        meas tran ta$b$f trig dn val=0 rise=3 targ dn val=0 rise=5
        meas tran tb$b$f trig dn val=0 rise=5 targ dn val=0 rise=7
        let want = 2*(4+$b)/(1e6*$f)
        if abs(ta$b$f - want) > 0.1/(1e6*$f)
          set ok = 0
        end
        if abs(tb$b$f - want) > 0.1/(1e6*$f)
          set ok = 0
        end
        destroy
      end
    end
    if $ok = 1
      set fmax = $f
    end
  end
end
let f_max_ghz = $fmax/1e3
print f_max_ghz
.endc
.end
