lshift: shift from the follower's drain to the sink's gate at the X loop's rest, lshift alone

xdut vdd 0 in out nbias en_hb lshift
vdd vdd 0 {vdd}
ven en_hb 0 0

* nbias from a diode of MNB's size with MNB's 10 uA
inb 0 nbias 10u
xnb nbias nbias 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1

* next stage: mdcc's sink MS1 and copy MC1 on out, each over its 30 kOhm degeneration, drains at B's 0.8 V
xsink x out sdeg 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xrsink sdeg 0 0 rppd w=2u l=232u m=1 b=0
xcopy copy out cdeg 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
xrcopy cdeg 0 0 rppd w=2u l=232u m=1 b=0
vcopy copy 0 0.8

* The X loop at rest: the follower's 10 uA meets the sink at x, and the loop moves the follower's drain until
* the sink takes it all with x at B. A high-gain servo stands for the follower, so in sits where drain1 sits
* in the macro at each corner (2.04 V at tt). The drain is a cascoded node, so the source is 1 MOhm.
ifol 0 x 10u
vb b 0 0.8
eloop drive 0 x b 1000
rsrc drive in 1meg
.nodeset v(in)=2.0 v(out)=1.1 v(x)=0.8 v(nbias)=0.8

.control
set num_threads=1
op
let idd = -i(vdd)
if idd < 5u
  echo "lshift: the follower is not biased"
  quit 1
end
if idd > 20u
  echo "lshift: the follower carries more than its bias"
  quit 1
end
let settle = abs(v(x) - v(b))
if settle > 5m
  echo "lshift: the loop did not reach the sink's current"
  quit 1
end
let shift = (v(in) - v(out)) * 1000
let level = v(in)
let bias = idd * 1e6
echo "shift_mv = $&shift"
echo "level_v = $&level"
echo "follower_ua = $&bias"
.endc
.end
