* restore_tb: gt_restore driven like the core's latch outputs, loaded like gt_tcap's switches
* Inputs: a copy of the core's clamped latch (below), its sense devices on slow timing ramps, so vclk/vclkb
* move as the core moves them: four decisions each way, one every 20 us. Starts with pd asserted; pd
* released at 2 us, asserted again at 160 us while q = 1 (the latch copy's references then turn off and its
* preset holds vclkb low, as in gt_core).
* Mismatch: the latch copy and the restorer are separate instances; the row restore_clean_mc runs 20 samples
* at the slow corner, 1.6 V, 70 C (where a full-swing glitch on clk was seen in the whole macro).
* Prints:
*   td_ns       worst delay from the input crossing (vclk = vclkb) to the q or clk mid-supply crossing
*   td_qr_ns, td_qf_ns, td_clk_ns   the delays apart (q rising / q falling / clk rising)
*   edge_ns     worst 10-90% edge of every net that drives a complementary CMOS gate inside (m, mb, ckn)
*               and of the outputs (q, qb, clk); both edges of each
*   edge_en_ns  worst 10-90% edge of the delayed enables qbd/qd, slow by design: they drive only enable
*               gates in series with a boost whose gate sits at a rail (no crowbar path) and the next
*               current-starved stage (its short-circuit current is its 4-unit limit); their charge is in qsc_pc
*   edge_ab_ns  worst 10-90% edge of a/b: they drive only NMOS pull-downs and enables, shown for information
*   i_na        restorer supply current averaged over two whole periods of the ramps (56 to 136 us)
*   qsc_pc      upper bound of the short-circuit charge per edge: the supply charge over a 2.5 us edge window,
*               less the leakage baseline just before it, less the charge into the external loads that rise
*               at it (so it still holds the internal nodes' CV)
*   vbp_kick_mv largest excursion of vbp around an edge (the restorer's tail couples into the bias)
*   clean_edges 1 if q crossed mid-supply exactly once per input edge and once at pd (no bounce)
*   pd_q0       1 if pd forced q = 0, qb = 1, clk = 0 both at the start and when asserted while q = 1
*   i_pd_na     restorer supply current in pd (inputs as the core leaves them in pd)

* --- supplies: the restorer's own (measured), the bias stand-in's, the loads'
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* --- pd from the always-on logic: 20 ns edges through 1 kOhm; pdbn is the stand-in bias's own inverse
VPD pds 0 PWL(0 {vdd} 2u {vdd} 2.02u 0 160u 0 160.02u {vdd})
RPD pds pd 1k
VPDB pdbs 0 PWL(0 0 2u 0 2.02u {vdd} 160u {vdd} 160.02u 0)
RPDB pdbs pdbn 1k

* --- bias stand-in: diode-connected 12-unit PMOS fed by 22 nA (copies by m: a stand-in, not a matched set),
* the gates of the other vbp mirrors (about 36 units besides the latch copy's 24) as load, and gt_bias's
* pd pull-up of vbp; 300 nA for 4 us after pd release stands in for gt_bias's start-up kick
IB vbp 0 PWL(0 22n 2u 22n 2.1u 300n 6u 300n 6.1u 22n)
XBD vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
VML ml 0 0.3
XBL ml vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=36 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBPD vbp pdbn vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- inputs: the core's clamped latch, copied device for device from gt_core (references of 12 vbp units
* each, nine on and three off, clamp diodes of one unit, cross pair of three units a side, the preset device on vclkb and the wire loads of vclk/vclkb), every device
* a separate instance (its own mismatch draw). The sense transistors (4 fingers each, as MN4/MN9) see the
* timing ramps c1 and c2, each driven through 100 kOhm by a PWL and emptied, as gt_tcap empties them, by
* a discharge switch gated by q (c1) or qb (c2): so each input edge is the latch's own decision on a ramp,
* with its real high level (0.44 to 0.56 V with the core's clamp of one unit, w=0.5 l=1), and after it the latch
* completes with the sense device gone, as in the macro. The first four ramps (16 to 94 us) rise fast to
* 0.25 V and then at 16.5 mV/us to 0.53 V (about the bottom code's slope near the trip, where the latch
* decides slowly); the last three (96 to 154 us, where the delays and edges are measured) at 35 mV/us (the
* slope at the slow corner at code (15,127)) from 0 to 0.63 V; each falls to 0 in 50 ns. pre holds
* vclkb low until 10 us (as gt_core's preset does until the bias has started) and again in pd.
VPRE pres 0 PWL(0 {vdd} 10u {vdd} 10.2u 0 160u 0 160.2u {vdd})
RPRE pres pre 1k
VC1 c1s 0 PWL(0 0 16u 0 17u 0.25 34u 0.53 34.05u 0 56u 0 57u 0.25 74u 0.53 74.05u 0 96u 0 114u 0.63 114.05u 0
+ 136u 0 154u 0.63 154.05u 0)
RC1 c1s c1 100k
VC2 c2s 0 PWL(0 0 36u 0 37u 0.25 54u 0.53 54.05u 0 76u 0 77u 0.25 94u 0.53 94.05u 0 116u 0 134u 0.63
+ 134.05u 0)
RC2 c2s c2 100k
XS1A vclk c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1B vclk c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1C vclk c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1D vclk c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2A vclkb c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2B vclkb c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2C vclkb c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2D vclkb c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1_1 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_2 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_3 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_4 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_5 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_6 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_7 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_8 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_9 vclk vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_10 vclk vddb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_11 vclk vddb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1_12 vclk vddb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_1 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_2 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_3 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_4 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_5 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_6 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_7 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_8 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_9 vclkb vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_10 vclkb vddb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_11 vclkb vddb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2_12 vclkb vddb vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1 vclk vclk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2 vclkb vclkb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX1_1 vclk vclkb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX2_1 vclkb vclk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX1_2 vclk vclkb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX2_2 vclkb vclk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX1_3 vclk vclkb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMX2_3 vclkb vclk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPR vclkb pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wiring of the latch outputs: the drawn gt_core's (14.7 / 15.3 fF to all nets, 2.5 fF of it vclk to
* vclkb, from signoff extract signoff/gt_core.toml gt_core, 2026-12-23) plus the route to gt_restore
* (2 fF each; the drawn route is 1.1 / 1.4 fF, gartick_wires)
CWCK vclk 0 14.2f
CWCKB vclkb 0 14.8f
CWKB vclk vclkb 2.5f

* --- device under test
XR vddr 0 pd vbp vclk vclkb q qb clk gt_restore

* --- loads: gt_tcap's switch gates on q and qb (two PMOS steering switches with source/drain near the
* charging node, two NMOS discharge switches, one of which empties c1 or c2; w=4 l=0.6 gives about 10 fF
* each over the swing), through 0 V sense sources
VSQ q ql 0
VSQB qb qbl 0
VSCK clk clkl 0
VICH ich 0 0.3
XLQP1 ich ql ich vddl sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLQP2 ich ql ich vddl sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLQN1 c1 ql 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLQN2 0 ql 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBP1 ich qbl ich vddl sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBP2 ich qbl ich vddl sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBN1 c2 qbl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBN2 0 qbl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the drawn routes from gt_restore to gt_tcap along channel M (gartick_wires: the macro's extraction)
CRQ ql 0 26.2f
CRQB qbl 0 27.4f
* off-macro clk load: 20 fF (an estimate of the logic's input and its route)
CLCK clkl 0 20f

* gear integration: the trapezoidal rule rings in the supply current and spoils the charge integrals;
* reltol=1e-4: at the default 1e-3 a 1.5 ns step once threw the m/mb latch into a false flip (ff, 0 C)
.option method=gear reltol=1e-4
.control
set num_threads=1
save vddr vclk vclkb q qb clk vbp vddr#branch vsq#branch vsqb#branch vsck#branch xr.m xr.mb xr.ckn xr.a xr.b xr.qd xr.qbd
tran 1n 176u 0 10n
* thresholds from the supply; a measure that finds nothing leaves its sentinel (-1) and voids its figure
let vdd_v = vecmax(v(vddr))
let vlo = 0.1*vdd_v
let vmd = 0.5*vdd_v
let vhi = 0.9*vdd_v
let bad = 0

* --- delays at the third decisions (near 109 us: vclk falls, q rises; near 129 us: vclk rises, q falls)
let tx_a = -1
let tq_a = -1
let tc_a = -1
let tx_b = -1
let tq_b = -1
meas tran tx_a when v(vclk)=v(vclkb) td=100u > /dev/null
meas tran tq_a when v(q)=$&vmd rise=1 td=100u > /dev/null
meas tran tc_a when v(clk)=$&vmd rise=1 td=100u > /dev/null
meas tran tx_b when v(vclk)=v(vclkb) td=120u > /dev/null
meas tran tq_b when v(q)=$&vmd fall=1 td=120u > /dev/null
let bad_td = 0
if tx_a < 0 | tq_a < 0 | tc_a < 0 | tx_b < 0 | tq_b < 0
  let bad_td = 1
end
let td_qr = (tq_a - tx_a)*1e9
let td_qf = (tq_b - tx_b)*1e9
let td_ck = (tc_a - tx_a)*1e9
let td_w = td_qr
if td_qf > td_w
  let td_w = td_qf
end
if td_ck > td_w
  let td_w = td_ck
end

* --- edges: 10-90% of each net, both directions, after 100 us (one rising and one falling edge each)
let ew = 0
let bad_e = 0
foreach nn q qb clk xr.m xr.mb xr.ckn
  let er = -1
  let ef = -1
  meas tran er trig v($nn) val=$&vlo rise=1 td=100u targ v($nn) val=$&vhi rise=1 td=100u > /dev/null
  meas tran ef trig v($nn) val=$&vhi fall=1 td=100u targ v($nn) val=$&vlo fall=1 td=100u > /dev/null
  if er < 0 | ef < 0
    let bad_e = 1
  end
  if er > ew
    let ew = er
  end
  if ef > ew
    let ew = ef
  end
end
* --- the delayed enables qbd/qd: slow by design (current-starved, 4 vbp units), so kept apart
let een = 0
let bad_en = 0
foreach nn xr.qd xr.qbd
  let er = -1
  let ef = -1
  meas tran er trig v($nn) val=$&vlo rise=1 td=100u targ v($nn) val=$&vhi rise=1 td=100u > /dev/null
  meas tran ef trig v($nn) val=$&vhi fall=1 td=100u targ v($nn) val=$&vlo fall=1 td=100u > /dev/null
  if er < 0 | ef < 0
    let bad_en = 1
  end
  if er > een
    let een = er
  end
  if ef > een
    let een = ef
  end
end
let eab = 0
let bad_ab = 0
foreach nn xr.a xr.b
  let er = -1
  let ef = -1
  meas tran er trig v($nn) val=$&vlo rise=1 td=100u targ v($nn) val=$&vhi rise=1 td=100u > /dev/null
  meas tran ef trig v($nn) val=$&vhi fall=1 td=100u targ v($nn) val=$&vlo fall=1 td=100u > /dev/null
  if er < 0 | ef < 0
    let bad_ab = 1
  end
  if er > eab
    let eab = er
  end
  if ef > eab
    let eab = ef
  end
end

* --- average supply current over two whole periods
meas tran iavg avg vddr#branch from=56u to=136u > /dev/null

* --- charge per edge, in a 2.5 us window from 0.5 us before each input crossing: supply charge less the
* charge into the rising external loads
let wa1 = tx_a - 0.5u
let wa2 = tx_a + 2u
let wa0 = tx_a - 3u
let wb1 = tx_b - 0.5u
let wb2 = tx_b + 2u
let wb0 = tx_b - 3u
let wk2 = tx_a + 4u
meas tran qs_a integ vddr#branch from=$&wa1 to=$&wa2 > /dev/null
meas tran qq_a integ vsq#branch from=$&wa1 to=$&wa2 > /dev/null
meas tran qc_a integ vsck#branch from=$&wa1 to=$&wa2 > /dev/null
meas tran qs_b integ vddr#branch from=$&wb1 to=$&wb2 > /dev/null
meas tran qqb_b integ vsqb#branch from=$&wb1 to=$&wb2 > /dev/null
* quiet baseline before each edge, removed from the edge's charge
meas tran ib_a avg vddr#branch from=$&wa0 to=$&wa1 > /dev/null
meas tran ib_b avg vddr#branch from=$&wb0 to=$&wb1 > /dev/null
let qsc_a = -qs_a - qq_a - qc_a + ib_a*2.5u
let qsc_b = -qs_b - qqb_b + ib_b*2.5u
let qsc_w = qsc_a
if qsc_b > qsc_w
  let qsc_w = qsc_b
end

* --- vbp disturbance around an edge
meas tran vb0 find v(vbp) at=$&wa1 > /dev/null
meas tran vbmax max v(vbp) from=$&wa1 to=$&wk2 > /dev/null
meas tran vbmin min v(vbp) from=$&wa1 to=$&wk2 > /dev/null
let kick = vbmax - vb0
if vb0 - vbmin > kick
  let kick = vb0 - vbmin
end

* --- pd: at the start (1.5 us) and 2 us after pd is asserted while q = 1 (162 us)
meas tran q_s find v(q) at=1.5u > /dev/null
meas tran qb_s find v(qb) at=1.5u > /dev/null
meas tran ck_s find v(clk) at=1.5u > /dev/null
meas tran q_1 find v(q) at=159u > /dev/null
meas tran q_p find v(q) at=162u > /dev/null
meas tran qb_p find v(qb) at=162u > /dev/null
meas tran ck_p find v(clk) at=162u > /dev/null
let pdok = 1
if q_s > vlo | ck_s > vlo | qb_s < vhi
  let pdok = 0
end
if q_1 < vhi | q_p > vlo | ck_p > vlo | qb_p < vhi
  let pdok = 0
end
meas tran ipd avg vddr#branch from=165u to=175u > /dev/null

* --- one clean edge per input edge: q rises 4 times (near 29, 69, 109, 149 us) and falls 4 times (near 49,
* 89, 129 us and pd at 160 us); a fifth crossing either way is a bounce
let qh = v(q) gt vmd
let nq = length(qh)
let dq = qh[1,nq-1] - qh[0,nq-2]
* mean * count is not an exact integer in floating point: round it
let nrise = floor(mean(dq gt 0.5)*(nq-1) + 0.5)
let nfall = floor(mean(dq lt -0.5)*(nq-1) + 0.5)
let clean = 1
if nrise <> 4 | nfall <> 4
  let clean = 0
end

if bad_td = 0
  echo "td_ns = $&td_w"
  echo "td_qr_ns = $&td_qr"
  echo "td_qf_ns = $&td_qf"
  echo "td_clk_ns = $&td_ck"
else
  echo "a delay measure found nothing: td_ns missing"
end
let ew_ns = ew*1e9
let eab_ns = eab*1e9
if bad_e = 0
  echo "edge_ns = $&ew_ns"
else
  echo "an edge measure found nothing: edge_ns missing"
end
if bad_ab = 0
  echo "edge_ab_ns = $&eab_ns"
end
let een_ns = een*1e9
if bad_en = 0
  echo "edge_en_ns = $&een_ns"
end
let i_na = -iavg*1e9
echo "i_na = $&i_na"
let qsc_pc = qsc_w*1e12
echo "qsc_pc = $&qsc_pc"
let kick_mv = kick*1e3
echo "vbp_kick_mv = $&kick_mv"
echo "pd_q0 = $&pdok"
echo "clean_edges = $&clean"
let ipd_na = -ipd*1e9
echo "i_pd_na = $&ipd_na"
.endc
.end
