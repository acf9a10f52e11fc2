* tian_two_pole.sp: two-pole loop with a known answer for the Tian probe
* T(s) = 100 / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi 300 kHz))), ideal drive

.param u=1

* amplifier and poles
eamp    stage1  0      0      feedback  1000
r_pole1 stage1  pole1  1k
c_pole1 pole1   0      {1/(2*3.141592653589793*1e3*1e3)}
ebuf1   stage2  0      pole1  0         1
r_pole2 stage2  pole2  1k
c_pole2 pole2   0      {1/(2*3.141592653589793*3e5*1e3)}
ebuf2   drive   0      pole2  0         1

* probe
vprobe  probe   drive  dc 0 ac {u}
iprobe  0       probe  dc 0 ac {1-u}

* feedback divider
r_top   probe    feedback  9k
r_bottom feedback 0        1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10 10meg
let v1 = v(probe)
let i1 = i(vprobe)
wrdata tian_run1.out v1 i1
alterparam u=0
reset
ac dec 50 10 10meg
let v2 = v(probe)
let i2 = i(vprobe)
wrdata tian_run2.out v2 i2
.endc
.end
