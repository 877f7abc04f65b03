Parameter override check, the clock rule of the mmd bench
.param fclock_max={vdd < 1.17 ? 3.71e9 : vdd > 1.23 ? 6.3e9 : 4.93e9}
.csparam fclock_max_hz={fclock_max}
r1 a 0 1k
v1 a 0 {vdd}

.control
set num_threads=1
op
let fclock_max_ghz = fclock_max_hz/1e9
echo "fclock_max_ghz = $&fclock_max_ghz"
.endc
.end
