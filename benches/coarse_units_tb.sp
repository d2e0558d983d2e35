* coarse_units_tb: each branch of gt_coarse against its base, per unit (the block's row on its drawn layout)
* The bench of coarse_tb, shortened to the codes that take one branch each: gt_coarse against a bench
* stand-in of the bias (diode-connected 12-unit PMOS fed by 22 nA, the other vbp mirrors' gates as load,
* gt_bias's pd pull-up of vbp); ichg into a copy of gt_tcap's on steering switch whose drain is held at
* 0.3 V (the middle of a timing capacitor's ramp), so that ichg sits where it sits in the macro (0.8 to
* 0.9 V); codes on the pins by PWL with 10 ns edges through 1 kOhm; pd asserted first, released at 2 us;
* 38 us for the stand-in's vbp to come down from vdd; then codes 0, 1, 2, 4, 8, 5 us each, the current
* averaged over the last 2 us of each (settled to 0.02 % of the current 3 us after a code step on the
* extracted layout at tt).
* Prints:
*   k0            base current / 22 nA (11 units; 11/12 with a stand-in of the same unit)
*   b0..b3        branch i's current (k(2^i) - k0) per unit, over the base's current per unit (k0 / 11)
*   unit_err_pct  largest |b_i - 1| in %: a branch or a base unit of the wrong size, or a unit missing
*                 (in a code branch or in the base) moves it

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* pd: 20 ns edges through 1 kOhm; pdbn is the stand-in bias's own inverse
VPD pds 0 PWL(0 {vdd} 2u {vdd} 2.02u 0)
RPD pds pd 1k
VPDB pdbs 0 PWL(0 0 2u 0 2.02u {vdd})
RPDB pdbs pdbn 1k

* bias stand-in: diode-connected 12-unit PMOS fed by 22 nA (copies by m: a stand-in, not a matched set),
* the gates of the other vbp mirrors (about 36 units) as load, and gt_bias's pd pull-up of vbp
IB vbp 0 22n
XBD vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
VML ml 0 0.3
XBL ml vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=36 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBPD vbp pdbn vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* codes from the always-on logic: 0 (40-45 us), 1, 2, 4, 8 (60-65 us), one bit at a time
VC0 cs0 0 PWL(0 0 45u 0 45.01u {vdd} 50u {vdd} 50.01u 0)
RC0 cs0 coarse0 1k
VC1 cs1 0 PWL(0 0 50u 0 50.01u {vdd} 55u {vdd} 55.01u 0)
RC1 cs1 coarse1 1k
VC2 cs2 0 PWL(0 0 55u 0 55.01u {vdd} 60u {vdd} 60.01u 0)
RC2 cs2 coarse2 1k
VC3 cs3 0 PWL(0 0 60u 0 60.01u {vdd})
RC3 cs3 coarse3 1k

XC vddc 0 pd vbp coarse0 coarse1 coarse2 coarse3 ichg gt_coarse

* ichg: a copy of the on steering switch into 0.3 V, the ichg wire and n-well of gt_tcap (8.5 fF, as in
* coarse_tb); VICH senses the current
XST ichs 0 ichg ichg sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CICH ichg 0 8.5f
VICH ichs 0 0.3

* reference for the base: 11 units of the schematic's size (w=0.5 l=4, separate instances) on vbp, their
* drains through another copy of the steering switch into 0.3 V, so that they sit at the base's drain
* voltage at code 0; VIRF senses their current
XR01 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR02 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR03 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR04 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR05 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR06 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR07 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR08 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR09 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR10 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR11 rd vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS rds 0 rd rd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIRF rds 0 0.3

.option method=gear reltol=1e-4
.control
set num_threads=1
save vbp ichg vich#branch virf#branch
tran 2n 65u 0 20n
meas tran i0 avg vich#branch from=43u to=45u > /dev/null
meas tran ir avg virf#branch from=43u to=45u > /dev/null
meas tran i1 avg vich#branch from=48u to=50u > /dev/null
meas tran i2 avg vich#branch from=53u to=55u > /dev/null
meas tran i4 avg vich#branch from=58u to=60u > /dev/null
meas tran i8 avg vich#branch from=63u to=65u > /dev/null
let iref = 22e-9
let k0 = i0/iref
let kr = ir/iref
let k1 = i1/iref
let k2 = i2/iref
let k4 = i4/iref
let k8 = i8/iref
* a current that was not found leaves k at 0 or below: the figures are not printed (the run fails)
let kmin = k0
if k1 < kmin
  let kmin = k1
end
if k2 < kmin
  let kmin = k2
end
if k4 < kmin
  let kmin = k4
end
if k8 < kmin
  let kmin = k8
end
if kr < kmin
  let kmin = kr
end
if kmin > 0.1
  let bu = k0/11
  let b0 = (k1 - k0)/bu
  let b1 = (k2 - k0)/(2*bu)
  let b2 = (k4 - k0)/(4*bu)
  let b3 = (k8 - k0)/(8*bu)
  let br = k0/kr
  let ue = abs(br - 1)
  if abs(b0 - 1) > ue
    let ue = abs(b0 - 1)
  end
  if abs(b1 - 1) > ue
    let ue = abs(b1 - 1)
  end
  if abs(b2 - 1) > ue
    let ue = abs(b2 - 1)
  end
  if abs(b3 - 1) > ue
    let ue = abs(b3 - 1)
  end
  let ue_pct = ue*100
  echo "k0 = $&k0"
  echo "base = $&br"
  echo "b0 = $&b0"
  echo "b1 = $&b1"
  echo "b2 = $&b2"
  echo "b3 = $&b3"
  echo "unit_err_pct = $&ue_pct"
else
  echo "a code current is missing: figures not printed"
end
.endc
.end
