two-pole loop with a known return ratio
* T = 10 / ((1 + jf/1 MHz)(1 + jf/30 MHz)), broken at x; the probe's + terminal is on the loop-input side
E1 n1 0 x 0 -10
R1 n1 n2 1k
C1 n2 0 159.1549p
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 5.305165p
E3 drive 0 n4 0 1
RX x 0 1k
VI x drive dc 0 ac 0
II 0 x dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter VI acmag = 1
ac dec 40 1e4 2e10
let node = v(x)
let probe = vi#branch
wrdata loop_v.txt node probe
alter VI acmag = 0
alter II acmag = 1
ac dec 40 1e4 2e10
let node = v(x)
let probe = vi#branch
wrdata loop_i.txt node probe
.endc
.end
