Gartick noise: rms period jitter at the code (code_c, code_f), an ESTIMATE from .noise (not a transient)
* The deck of the noise bench (benches/noise.py, a command bench): the script puts in signoff's header and
* netlist and .param code_c, code_f, the corner's code nearest 31.25 kHz (its choice and why: there), and
* replaces $ROOT; it is not a deck bench of its own.
* Figure jitter_ns (row jitter_stretch): an estimate, small-signal noise at operating points turned into
* timing by the ramp slope and by the charge that a noise current leaves on the capacitor (ngspice devices
* make no noise in a transient). Its terms comp_ns, ramp_ns, reset_ns and supporting figures are printed.
*
* Circuit: the macro's analog chain (gt_bias, gt_fine, gt_coarse, gt_tcap, gt_core, gt_restore, wired as in
* gartick.spice) at the code (code_c, code_f) with pd low, its relaxation loop opened at two nodes for
* probes, as the loop bench opens the bias loop:
*  - c1 (timing capacitor C1, gate of the sense device MN4) is held by the source Vc1. The charge current
*    k I_R runs from gt_coarse through the steering switch MS1 into it: i(Vc1) is the charge current, and
*    its noise the short-circuit noise current into the capacitor's node.
*  - vclkb, the latch's held side, is held by the source Vb. Comparator 1 trips when the reference PR2
*    out-sources MX2 (gate vclk), i.e. when i(Vb) (PR2 - MX2 - MC2 - MN9 at vclkb) changes sign: i(Vb) is
*    the comparator's decision variable.
*  - q, qb (the restorer's outputs in the macro) come from two kit-inverter pins (drive.spice) that hold
*    the steering in its C1-charging state (q = 0) whatever the restorer's own .op state; the restorer is
*    there as the load of vclk and vclkb (its q, qb drive only themselves, clk its usual load).
*  Hi, Hb (1 V/A) give i(Vc1) and i(Vb) as voltages for .noise; like the two holds they are bench probes.
*
* Operating point, the comparator at its trip: vclkb held at 0.15 V (above the 4 kT/q that saturates MX2 at
* 70 C, below MX1's threshold: the latch's feedback is still open), V(c1) searched (regula falsi on .op
* runs, at most 40) until i(Vb) = 0 within 1 pA: the static trip, where the held side lets go. Vb carries
* no current there, so the point is an equilibrium of the unopened circuit too. Scratch runs at tt put it
* 13 mV below V(rtop) and moved it by 0.7 mV for held levels from 0.1 to 0.2 V.
*
* Terms, each for a period (two half periods, two trips):
*  comp_ns: the comparator. .noise of i(Vb) referred to c1 (V/rtHz at the sense gate: the sense device, the
*    clamp, the reference mirror with the bias loop's noise on vbp, the held side's devices), integrated
*    from f_lo to the noise bandwidth B = (pi/2) f_c, f_c the -3 dB frequency of the gain from c1 to i(Vb)
*    (.ac, the vclk node's pole; where the gain turns back up before -3 dB, the single-pole estimate
*    from its 0.9 point, fc_method 2); over the ramp slope ichg/C at the trip; the two trips (MN4, PR1, MC1
*    and MN9, PR2, MC2) in power. A static bandwidth: the latch decides over the ramp's passage from the
*    static trip to the crossing of vclk and vclkb (about 0.8 us at tt), a narrower band, so this is the
*    larger figure.
*  ramp_ns: the charge current. .noise of i(Vc1) (A/rtHz: the coarse units, the steering switch, the bias
*    loop's noise on vbp). The charge that it leaves in a window T is
*      var_q = integral of S_i(f) sin^2(pi f T)/(pi f)^2 df   (one-sided S_i; white noise: S_i T/2),
*    and sigma_t = sqrt(var_q)/ichg. One source charges C1 then C2 without a gap, so a period's error is
*    the integral over the whole period: T = 2 T_half (white noise: exactly the two half periods in power;
*    the slow part keeps the halves' correlation). ramp_half_ns: window T_half.
*    shot_ns = sqrt(q T/ichg), what full shot noise 2 q ichg would give (Poisson: 1/sqrt(N) of T for the
*    N electrons of a period); shot_ratio: S_i at 1/T over 2 q ichg.
*  reset_ns: kT/C left on the capacitor when its discharge switch opens at the start of each half period,
*    sqrt(kT/C)/slope, two halves in power.
*  jitter_ns = sqrt(comp_ns^2 + ramp_ns^2 + reset_ns^2).
* Flicker: every integral starts at f_lo = 1/(16 T). A search of the calibration times at most 16 periods;
* noise slower than that moves the mean frequency of a whole run (a wander of frequency, like drift), not a
* period against its neighbours. flo_hz is printed. (A scratch run at tt with f_lo = 1 Hz: 31.1 ns.)
* Left out: the correlation of the bias loop's noise in the charge current and in the comparator's reference
* (a rise of I_R shortens the ramp and raises the trip, so they partly cancel: adding in power is the larger
* figure); the comparator's delay (T_half = C V_trip/ichg is the ramp's own time, about 6 % short of the
* half period, so ramp_ns is about 3 % low); the restorer's noise after the decision (regenerative, edges
* of tens of ns). The kit's res_high_po makes thermal noise and no flicker noise: every resistor of
* gt_fine appears in the .noise summaries of scratch runs, and the deck checks one R_fix segment against
* 4kTR (rnoise_ratio, within 10 %).
* Numerics: the window is used exactly up to 2.25/T and by its mean 1/(2 pi^2 f^2) above (continuous there,
* where sin^2 = 1/2); its quadrature alone is checked against the closed form (wcheck, within 1 %).
* .noise leaves its summary plot current: the spectra are read from the plot before it. Every .noise and
* .ac recomputes the .op from the same netlist and nodesets; the .noise gain of i(Vb) is checked against
* the .ac gain (within 1 %). A failed check prints an error and no figure.
.include $ROOT/benches/lib/drive.spice

* rshunt: 1 TOhm from every node to ground gives the nodes between two off devices (the restorer's series
* stacks, the off branches' drains of the coarse bank) a defined voltage, so each .op converges by Newton
* without gmin stepping (scratch runs without it: about 1 s an .op, as much each point of a DC sweep); it
* draws under 2 pA at 2 V, 1e-3 of the smallest branch current (a mirror unit, I_R/12), and its noise, if
* any, is 1e-6 of the charge current's. reltol 1e-5 resolves i(Vb) to pA in the search.
* sparse: KLU breaks .noise.
.option sparse rshunt=1e12 itl1=300 reltol=1e-5

* supply through 10 Ohm of grid, pins from the always-on logic (kit inverters through 1 kOhm)
Vsup vs 0 {vdd}
Rsup vs vdd 10
Xpd pd vdd 0 gt_pin v0=0 v1=0
Xcode k0 k1 k2 k3 f0 f1 f2 f3 f4 f5 f6 vdd 0 gt_code ca={code_c} fa={code_f} cb={code_c} fb={code_f}
* q = 0, qb = 1: C1 charges, C2 is held discharged
Xq q vdd 0 gt_pin v0=0 v1=0
Xqb qb vdd 0 gt_pin v0=1 v1=1

xbias   vdd 0 pd rtop nref vbp gt_bias
xfine   rtop 0 vdd f0 f1 f2 f3 f4 f5 f6 gt_fine
xcoarse vdd 0 pd vbp k0 k1 k2 k3 ichg gt_coarse
xtcap   vdd 0 ichg q qb c1 c2 gt_tcap
xcore   vdd 0 pd vbp rtop nref c1 c2 vclk vclkb gt_core
xrest   vdd 0 pd vbp vclk vclkb qr qbr clk gt_restore
Xload   clk vdd 0 gt_clkload

* noise check of the kit's resistor (poly resistors must make noise in .noise): one R_fix segment of
* gt_fine alone, carrying 10 nA from a noiseless current source; not connected to the macro
Irchk 0 rchk DC 10n
Xrchk rchk 0 0 sky130_fd_pr__res_high_po w=0.35 l=1060

* the two holds (see above) and their current probes
Vc1 c1 0 DC 0.35 AC 1
Vb vclkb 0 DC 0.15
Hi hi 0 Vc1 1
Hb hb 0 Vb 1
* the bias loop's non-zero state (as in the loop bench; vbp a PMOS Vgs below vdd), the charge path and
* comparator 1's high side: with these each .op converges by Newton at tt, slow and fast
.nodeset v(nref)=0.9 v(vbp)={vdd-0.75} v(rtop)=0.4 v(ichg)=0.8 v(vclk)=0.45

.control
set noaskquit
set num_threads=1
let ok = 1
let kb = 1.380649e-23
let qe = 1.602176634e-19
* --- 1. the bias at a V(c1) below the trip
op
let rtop0 = v(rtop)
let ichg0 = i(vc1)
set pl = $curplot
setplot const
let vrt = {$pl}.rtop0
let ich0 = {$pl}.ichg0
if vrt < 0.2 or ich0 < 5n
  echo "error: the bias is not in its non-zero state (V(rtop) $&vrt V, charge current $&ich0 A)"
  let ok = 0
end
* --- 2. the static trip: i(Vb) = 0, regula falsi (Illinois) on V(c1), at most 40 .op runs
let vlo = vrt - 0.06
let vhi = vrt + 0.02
let flo_i = 0
let fhi_i = 0
let vm = vlo
let fm = 1
if ok > 0
  alter vc1 dc = vlo
  op
  let ib = i(vb)
  set pl = $curplot
  setplot const
  let flo_i = {$pl}.ib
  alter vc1 dc = vhi
  op
  let ib = i(vb)
  set pl = $curplot
  setplot const
  let fhi_i = {$pl}.ib
  if flo_i >= 0 or fhi_i <= 0
    echo "error: the decision current does not change sign between V(c1) = $&vlo and $&vhi V"
    let ok = 0
  end
end
let it = 0
let side = 0
let fm = fhi_i
while ok > 0 and it < 40 and abs(fm) > 1p and (vhi - vlo) > 1u
  let vm = vhi - fhi_i*(vhi - vlo)/(fhi_i - flo_i)
  alter vc1 dc = vm
  op
  let ib = i(vb)
  set pl = $curplot
  setplot const
  let fm = {$pl}.ib
  if fm < 0
    let vlo = vm
    let flo_i = fm
    if side < 0
      let fhi_i = fhi_i/2
    end
    let side = -1
  else
    let vhi = vm
    let fhi_i = fm
    if side > 0
      let flo_i = flo_i/2
    end
    let side = 1
  end
  let it = it + 1
end
if ok > 0 and abs(fm) > 1p
  echo "error: no trip point within 40 runs (last i(Vb) $&fm A at V(c1) $&vm V)"
  let ok = 0
end
* the .op at the trip (the search's last run): state checks
if ok > 0
  alter vc1 dc = vm
  op
  let rtop1 = v(rtop)
  let ichg1 = i(vc1)
  let vclk1 = v(vclk)
  let q1 = v(q)
  let qb1 = v(qb)
  let vdd1 = v(vdd)
  let tk1 = @rsup[temp] + 273.15
  let vrc1 = v(rchk)
  set pl = $curplot
  setplot const
  let rtopt = {$pl}.rtop1
  let ichg = {$pl}.ichg1
  let vclkt = {$pl}.vclk1
  let vddt = {$pl}.vdd1
  let tk = {$pl}.tk1
  let rchk = {$pl}.vrc1/10n
  let qt = {$pl}.q1
  let qbt = {$pl}.qb1
  if qt > 0.1 or qbt < vddt - 0.1 or vclkt < 0.2 or ichg < 5n
    echo "error: the trip point's state is not the pre-trip state (q, qb, vclk or the charge current)"
    let ok = 0
  end
end
* --- 3. .ac: the timing node's capacitance and the comparator's gain and bandwidth
let ceff = 0
let g0 = 0
let fc = 0
if ok > 0
  ac dec 20 1k 100meg
  let yc = -imag(i(vc1))/(2*pi*real(frequency))
  let c10k = yc[20]
  let gmag = mag(i(vb))
  let g1k = gmag[0]
  let g3 = g1k/sqrt(2)
  let fr = real(frequency)
  let nf = length(gmag)
  let fc3 = 0
  let meth = 0
  * f_c: the first fall of the gain through g3 = g(1 kHz)/sqrt(2), interpolated on the log grid; where
  * the gain turns back up before it falls so far (feedthrough from c1 past the vclk node's pole, seen at
  * the slow corner), the pole of a single-pole roll-off through the point where it has fallen to 0.9 of
  * g(1 kHz): f(0.9) / sqrt(1/0.81 - 1). fc_method: 1 or 2. (The model's block run does the same:
  * model/blocks.py, bandwidth_hz.)
  let gthr = g3
  let pass = 1
  while pass < 3 and meth = 0
    let k = 1
    let done = 0
    while k < nf and done = 0
      let ga = gmag[k-1]
      let gb = gmag[k]
      if gb > ga and ga > gthr
        let done = 1
      else
        if gb < gthr
          let fa = fr[k-1]
          let fb = fr[k]
          let fx = fa*exp(ln(fb/fa)*(ga - gthr)/(ga - gb))
          if pass = 1
            let fc3 = fx
          else
            let fc3 = fx/sqrt(1/0.81 - 1)
          end
          let meth = pass
          let done = 1
        end
      end
      let k = k + 1
    end
    let gthr = 0.9*g1k
    let pass = pass + 1
  end
  set pl = $curplot
  setplot const
  let ceff = {$pl}.c10k
  let g0 = {$pl}.g1k
  let fc = {$pl}.fc3
  let fcm = {$pl}.meth
  echo "fc_method = $&fcm"
  if ceff < 0.3p or ceff > 3p or g0 <= 0 or fc <= 0
    echo "error: .ac gave C = $&ceff F, gain $&g0 S, f_c = $&fc Hz"
    let ok = 0
  end
end
* --- 4. time scale: ramp slope, half period of the ramp, window and f_lo
let slope = 1
let th = 1u
let tp = 2u
let flo = 1
let fenb = 1
if ok > 0
  let slope = ichg/ceff
  let th = ceff*vm/ichg
  let tp = 2*th
  let flo = 1/(16*tp)
  let fenb = pi/2*fc
end
* --- 5. comparator: .noise of the decision current referred to the sense gate, f_lo to (pi/2) f_c
let sv2 = 0
if ok > 0
  noise v(hb) vc1 dec 50 $&flo $&fenb
  setplot previous
  let sin2 = inoise_spectrum^2
  let zin = integ(sin2)
  let nn = length(zin)
  let sv2n = zin[nn-1]
  let gn = onoise_spectrum[0]/inoise_spectrum[0]
  set pl = $curplot
  setplot const
  let sv2 = {$pl}.sv2n
  let gnz = {$pl}.gn
  if abs(gnz/g0 - 1) > 0.01
    echo "error: the .noise gain of i(Vb), $&gnz S, differs from the .ac gain, $&g0 S"
    let ok = 0
  end
end
* --- 6. charge current: .noise of i(Vc1), window integrals over T (period) and T_half, window check
let vq2 = 0
let vq2h = 0
let wcheck = 0
if ok > 0
  noise v(hi) vc1 dec 50 $&flo 100meg
  setplot previous
  let f = real(frequency)
  let si = onoise_spectrum^2
  let nf = length(f)
  let tw = const.tp
  let fx = 2.25/tw
  let ex = f le fx
  let w = ex*(sin(pi*f*tw)/(pi*f))^2 + (1 - ex)/(2*(pi*f)^2)
  let zq = integ(si*w)
  let zw = integ(w)
  let tailq = si[nf-1]/(2*pi^2*f[nf-1])
  let tailw = 1/(2*pi^2*f[nf-1])
  let vq2p = zq[nf-1] + tailq
  let wnum = zw[nf-1] + tailw
  let tw = const.th
  let fx = 2.25/tw
  let ex = f le fx
  let w = ex*(sin(pi*f*tw)/(pi*f))^2 + (1 - ex)/(2*(pi*f)^2)
  let zqh = integ(si*w)
  let vq2hp = zqh[nf-1] + tailq
* the window's closed form from f_lo: T/2 - integral of sin^2(pi f T)/(pi f)^2 from 0 to f_lo, where
* (f_lo T = 1/16) the integrand is T^2 (1 - (pi f T)^2/3) to 1e-4
  let tw = const.tp
  let fl = f[0]
  let wexact = tw/2 - tw^2*fl*(1 - (pi*fl*tw)^2/9)
  let wchk = wnum/wexact
* the charge current's density at 1/T, against full shot noise 2 q ichg
  let k1 = 0
  while f[k1] < 1/tw
    let k1 = k1 + 1
  end
  let s1t = si[k1]
  set pl = $curplot
  setplot const
  let vq2 = {$pl}.vq2p
  let vq2h = {$pl}.vq2hp
  let wcheck = {$pl}.wchk
  let s1t = {$pl}.s1t
  if abs(wcheck - 1) > 0.01
    echo "error: window quadrature off by more than 1 % (ratio $&wcheck)"
    let ok = 0
  end
end
* --- 7. the resistor's thermal noise against 4kTR
let rnoise_ratio = 0
if ok > 0
  noise v(rchk) vc1 dec 1 1k 10k
  setplot previous
  let sr = onoise_spectrum[0]^2
  set pl = $curplot
  setplot const
  let rnoise_ratio = {$pl}.sr/(4*kb*tk*rchk)
  if abs(rnoise_ratio - 1) > 0.1
    echo "error: res_high_po noise is $&rnoise_ratio of 4kTR"
    let ok = 0
  end
end
* --- 8. the terms, each a period
if ok > 0
  let comp_uv = sqrt(sv2)*1e6
  let comp_ns = sqrt(2*sv2)/slope*1e9
  let ramp_ns = sqrt(vq2)/ichg*1e9
  let ramp_half_ns = sqrt(vq2h)/ichg*1e9
  let reset_ns = sqrt(2*kb*tk/ceff)/slope*1e9
  let jitter_ns = sqrt(comp_ns^2 + ramp_ns^2 + reset_ns^2)
  let shot_ns = sqrt(qe*tp/ichg)*1e9
  let shot_ratio = s1t/(2*qe*ichg)
  let slope_mv_us = slope*1e-3
  let ichg_na = ichg*1e9
  let ceff_pf = ceff*1e12
  let th_us = th*1e6
  let vtrip_mv = vm*1e3
  let dvt_mv = (vm - rtopt)*1e3
  let fc_khz = fc*1e-3
  let flo_hz = flo
  echo "jitter_ns = $&jitter_ns"
  echo "comp_ns = $&comp_ns"
  echo "ramp_ns = $&ramp_ns"
  echo "reset_ns = $&reset_ns"
  echo "ramp_half_ns = $&ramp_half_ns"
  echo "shot_ns = $&shot_ns"
  echo "shot_ratio = $&shot_ratio"
  echo "comp_uv = $&comp_uv"
  echo "fc_khz = $&fc_khz"
  echo "slope_mv_us = $&slope_mv_us"
  echo "ichg_na = $&ichg_na"
  echo "ceff_pf = $&ceff_pf"
  echo "th_us = $&th_us"
  echo "vtrip_mv = $&vtrip_mv"
  echo "dvt_mv = $&dvt_mv"
  echo "flo_hz = $&flo_hz"
  echo "wcheck = $&wcheck"
  echo "rnoise_ratio = $&rnoise_ratio"
  echo "search_runs = $&it"
end
.endc
.end
