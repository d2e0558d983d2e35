* gt_restore: regenerative level restorer between the core's clamped latch outputs and the timing switches.
* Ports: vdd vss pd vbp vclk vclkb q qb clk
*   vclk/vclkb: low-swing complementary inputs (about 0 V low, 0.4 to 0.5 V high), from high-impedance nodes.
*   q/qb: full-swing, never both high (NOR pair), for the gt_tcap switches; clk: buffered copy of q.
*   pd = 1: q = 0, qb = 1, clk = 0, no static current.
*
* How it works (node a has the polarity of q, node b that of qb):
* 1. Input stage: lvt NMOS Na/Nb pull a/b down; the cross-coupled PMOS Pa/Pb hold the high node through a
*    tail of two vbp units (about 3.7 nA), so an input NMOS at 0.4 to 0.45 V always wins against the hold.
* 2. State-enabled positive feedback: a full-strength PMOS pull-up and NMOS pull-down per node, each in
*    series with a device gated by the stored state (q/qb delayed: qd/qbd), so that only the transition
*    that the state expects is regenerative. Example, vclk falls (state q = 0): Nb starts to pull b down
*    against the tail; as b passes vdd - |Vtp| the q-enabled boost pulls a up, a turns on the qb-enabled pull-down of
*    b, and a/b snap over in nanoseconds. Once q (then qd/qbd) has changed, these enables open, and the
*    input stage holds a/b through the tail again. The boost never meets a strong opposing device: the node it pulls up has
*    only the fading input NMOS (opposite input, falling) and the tail-limited hold PMOS below/above it.
* 3. Set/reset: NMOS gated by a and b set/reset a small cross-coupled latch m/mb. a and b reach only
*    NMOS pull-downs, boost gates, the enable paths and the latch's cut-off PMOS (in series with its
*    pull-ups), never a complementary CMOS gate, so their slow first phase (before the feedback takes
*    over) costs no short-circuit current: a set NMOS that is still on at that time holds a node that is
*    already low, and the node that resets the latch turns the opposing pull-up off.
* 4. Outputs: q = NOR(mb, qb), qb = NOR(m, q) (never both high; both low for one NOR delay), clk = q
*    through two inverters. Every complementary gate sees an edge from a regenerative latch or a
*    full-strength gate.
* The core's latch holds its low output at about 10 mV by itself (its cross pair is three clamp units), so
* the restorer no longer completes it: the series pairs that pulled the new low input to vss for about 1 us
* after each decision are gone (restore bench without them, schematic, 2026-12-24: clean at tt, slow, fast,
* both 2.0 V crossings and 20 mismatch samples at slow, 1.6 V, 70 C; design notes).
* Power-down: pd pulls a low and b high (pdb made by a local inverter), which resets m/mb, so q = 0,
* qb = 1, clk = 0. The tail is off in pd because gt_bias pulls vbp to vdd; with a and b at the rails every
* feedback path has one device off, so nothing conducts as long as the core holds vclkb low in pd, as it
* does (vclkb high in pd would draw the input NMOS's current through XPDB).
* Junctions: ad/as = w*0.29, pd/ps = 2*(w+0.29) (um) on every device.
* Every PMOS has l >= 0.35: at ff 70 C 2.0 V a pfet_01v8 of l=0.15 leaks 2 nA (w=0.42) to 30 nA (w=0.84),
* at l=0.35 under 10 pA; the macro has 5 nA in pd at the fast corner.

.subckt gt_restore vdd vss pd vbp vclk vclkb q qb clk

* --- local pd inverter (pd is full-swing CMOS from the always-on logic)
XPDIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum: drives two small gates
XPDIN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* --- 1. input stage: tail-limited hold, lvt input pair
XTAIL t vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ 2 vbp units (I_R/6, 3.7 nA at tt), a limit, not a matched pair (m is fine): weaker than Na/Nb at 0.4 V
+ $ at ss 0 C, far above their leakage at ff 70 C
XPA a b t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ hold PMOS: current set by the tail; l=0.5 for low leakage
XPB b a t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ hold PMOS, same as XPA
XNA a vclk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ lvt l=0.5: 35 nA at 0.45 V, 8.5 nA at 0.4 V at ss 0 C (2.3x the tail); 20 pA off at ff 70 C (l=0.15: 10x); gate about 4 fF
XNB b vclkb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ same as XNA

* --- 2. state-enabled regenerative feedback
* Enables come from q delayed by 3 to 4 gates (qbd, qd below): the feedback that completes a transition
* stays on until a/b reach the rails, and the one armed for the next transition meets a/b already there
* (enabled straight from q, it was armed while b was still at 1.1 V and turned the edge back; tt, 70 C).
* a: pull-up enabled while q = 0 (the next transition raises a); pull-down enabled while q = 1
XUAE ua qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ enable, rail side so the enable's edge does not couple into a
XUA a b ua vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ boost: tens of uA once b falls, a few fF on a: sub-ns regeneration
XDA a b da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-down of a once b rises
XDAE da qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ enable: on while qd = 1 (q delayed)
* b: pull-up enabled while q = 1 (qb = 0); pull-down enabled while q = 0 (qb = 1)
XUBE ub qbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ enable
XUB b a ub vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ boost, mirror of XUA
XDB b a db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-down of b once a rises
XDBE db qbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ enable: on while qbd = 1 (q = 0, delayed)


* power-down: a low, b high (the state of vclk high, C1 charging)
XPDA a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ overpowers the tail-limited hold; boost of a is open in pd (b high)
XPDB b pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ b high in pd, so a holds its state after release while the bias starts

* --- 3. set/reset latch m (q polarity) / mb
XSET mb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ set: wins against the latch PMOS only once a is past about 1 V, i.e. when the feedback has taken over
XRST m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ reset: same as XSET
XLMP lm mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ latch inverter mb -> m: strong enough that the set/reset NMOS wins only above about 1 V
XLMC m b lm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ cut-off: b rising (the reset) turns m's pull-up off, so the reset does not fight a full-strength PMOS
XLMN m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XLBP lb m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ latch inverter m -> mb, as XLMP
XLBC mb a lb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ cut-off: a rising (the set) turns mb's pull-up off, as XLMC
XLBN mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* --- 4. non-overlapping outputs: q = NOR(mb, qb), qb = NOR(m, q); about 45 fF each with the switch gates
XQP1 q1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ series PMOS pair: a few ns into 45 fF at ss 1.6 V
XQP2 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ second of the series pair
XQN1 q mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-down; NMOS about twice as strong per width
XQN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-down
XBP1 qb1 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ as XQP1
XBP2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ as XQP2
XBN1 qb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ as XQN1
XBN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ as XQN2

* --- clk: q through two inverters, for about 20 fF off the macro
XC1P ckn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum first stage: small load on q
XC1N ckn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XC2P clk ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ a few ns into 20 fF plus wire
XC2N clk ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ NMOS about twice as strong per width

* --- delayed enables: clk -> qbd -> qd through two current-starved inverters, each limited to 4 vbp units
* --- (about 7.5 nA at tt) up and down, so qbd switches about 0.6 us after clk and qd about 1.2 us after.
* Why so slow: when q has just changed, the core's falling latch output is still at 0.2 to 0.35 V for
* 0.1 to 0.2 us (its clamped node settles through subthreshold devices), and an lvt input at 0.33 V
* draws about as much as the 3.7 nA tail that holds the opposite node. With the enables a few ns
* behind q (first cut: two l=0.5 inverters) the feedback for the next transition was armed while that
* input was still on: the held node sagged, the armed boost took it, and q bounced (a 3 ns and a 34 ns
* runt after one falling edge of clk in nine; macro top bench, tt). Held 0.6 us longer, the feedback
* that completed the transition keeps both nodes at the rails until the input has let go.
* The starved outputs are slow, but they drive only enable gates (in series with a boost whose gate is
* at a rail at that time) and the next starved stage: no crowbar path, and each stage's own
* short-circuit current is its 7.5 nA limit.
* nb: footer bias, one vbp unit into a diode NMOS (I_R/12 static, about 3.4 nW at tt)
XNBP nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ one vbp unit: I_R/12
XNBN nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ diode: footers of the same size mirror its current (x4 with four in parallel)
* stage 1: clk -> qbd
XE1H e1h vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ header: 4 vbp units, a limit, not a matched pair (m is fine)
XE1P qbd clk e1h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ switch of the starved inverter
XE1N qbd clk e1f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ switch of the starved inverter
XE1F e1f nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ footer: 4 x the nb diode
* stage 2: qbd -> qd
XE2H e2h vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ as XE1H
XE2P qd qbd e2h vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ as XE1P
XE2N qd qbd e2f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ as XE1N
XE2F e2f nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ as XE1F
* power-down: the starved stages have no current in pd (vbp at vdd, nb at vss), so pd sets their outputs
* to the state of q = 0: qbd high, qd low
XPQB qbd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ qbd high in pd
XPQD qd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ qd low in pd

.ends gt_restore
