* wcomp_mc: window comparator trips with vl and vh from the bias block's ladder
* Run by hand from the project root with "ngspice -b bench/wcomp_mc.sp" (tt 25 C, nominal devices).
* vctl ramps up and down, 0.2 mV/ns within 25 mV of each tap and 1 mV/ns elsewhere, and the trips
* are read where hi and lo cross VDD/2. At 0.2 mV/ns they come about 1.5 mV late against DC
* sweeps of the nominal comparator at tt 25 C. bench/wcomp_mc.py runs the deck at the corner with a
* delvtrand alter on every wcomp device.

* corner
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1.0 cfac=1.0 cwire=0.15e-15
* end corner

* cells
.include ../analog/wcomp.sp
.include ../analog/bias.sp
* end cells

.param vlow={0.40*vdd} vhigh={0.65*vdd} far=0.06 near=0.025 fast=1e6 slow=2e5
.param tfar={(far - near)/fast} tnear={2*near/slow} thalf={((vhigh - vlow)/2 - near)/fast} tmid={(vhigh - vlow - 2*near)/fast}
.param t1={thalf} t2={t1 + tnear} t3={t2 + tfar} t4={t3 + tfar} t5={t4 + tnear} t6={t5 + tmid}
.param t7={t6 + tnear} t8={t7 + tfar} t9={t8 + tfar} t10={t9 + tnear} tend={t10 + thalf}

* supplies: the bias block has its own, so that the supply current is the comparator's
Vdd vdd 0 {vdd}
Vbias_supply vbias 0 {vdd}

* vctl from the window's centre up through hi, down through hi and lo, and back up through lo,
* slow around each tap; the run starts where neither comparator is asserted, since at ff -40 C the
* operating point with lo asserted failed to converge in some seeds
Vctl vctl 0 pwl(0 {(vlow + vhigh)/2} {t1} {vhigh - near} {t2} {vhigh + near} {t3} {vhigh + far} {t4} {vhigh + near}
+ {t5} {vhigh - near} {t6} {vlow + near} {t7} {vlow - near} {t8} {vlow - far} {t9} {vlow - near} {t10} {vlow + near}
+ {tend} {(vlow + vhigh)/2})

Xbias vctl nf pf pbias_cp nbias_cp vl vh vpark vbias 0 bias
Xwcomp vctl vl vh hi lo vdd 0 wcomp
Cvl vl 0 {cwire}
Cvh vh 0 {cwire}
Chi hi 0 1f
Clo lo 0 1f

.options method=trap
* A 30 ps bound on the step. At 40 ps 12 of the 30 seeds at ff -40 C stopped with "Timestep too
* small" where lo was released, and at 30 ps the trips moved by under 2 uV against 20 ps.
.tran 0.1n {tend} 0 30p

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set wr_singlescale
set wr_vecnames
* seed alters
run
wrdata ramp.txt v(vctl) v(hi) v(lo) v(vl) v(vh) i(Vdd)
meas tran hi_assert find v(vctl) when v(hi)=v(vdd)/2 rise=1
meas tran hi_release find v(vctl) when v(hi)=v(vdd)/2 fall=1
meas tran lo_release find v(vctl) when v(lo)=v(vdd)/2 fall=1
meas tran lo_assert find v(vctl) when v(lo)=v(vdd)/2 rise=1
let window_mv = 1e3*(hi_assert - lo_assert)
print window_mv
.endc
.end
