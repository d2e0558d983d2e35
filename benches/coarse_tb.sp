* coarse_tb: gt_coarse against a bench stand-in of the bias
* ichg into a copy of gt_tcap's on steering switch (PMOS w=1 l=0.5, gate at 0 V, source and n-well on ichg)
* whose drain is held at 0.3 V (the middle of a timing capacitor's ramp), so that ichg sits where it sits in
* the macro (0.8 to 0.9 V) and the off branches' drains see the voltage step that they see there; codes on the pins by PWL with 10 ns edges through
* 1 kOhm; pd asserted first, released at 2 us; 38 us for the stand-in's vbp to come down from vdd; codes
* 0..15 held 5 us each from 40 us (current averaged over the last 2 us); then code 0 and, at 125 us, code 8
* (only coarse3 turns on: the charge an off branch dumps); pd asserted again at 130 us.
* Prints:
*   k0, k4, k8, k15   ichg / 22 nA at those codes (ideal (11 + c)/12 with the stand-in's 12-unit diode)
*   step_err_lsb      largest |step / mean step - 1| over the 15 code steps, in LSB (one step = one unit)
*   k_err_pct         largest |k / ((11 + c)/12) - 1| over the 16 codes, in %
*   inj_fc            charge delivered beyond the settled current in the first 2 us after coarse3 turns on
*   vbp_kick_mv       largest excursion of vbp over that code step
*   i_pd_na           gt_coarse's supply current in pd (ichg current apart: ich_pd_na)

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* pd: 20 ns edges through 1 kOhm; pdbn is the stand-in bias's own inverse
VPD pds 0 PWL(0 {vdd} 2u {vdd} 2.02u 0 130u 0 130.02u {vdd})
RPD pds pd 1k
VPDB pdbs 0 PWL(0 0 2u 0 2.02u {vdd} 130u {vdd} 130.02u 0)
RPDB pdbs pdbn 1k

* bias stand-in: diode-connected 12-unit PMOS fed by 22 nA (copies by m: a stand-in, not a matched set),
* the gates of the other vbp mirrors (about 36 units) as load, and gt_bias's pd pull-up of vbp
IB vbp 0 22n
XBD vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
VML ml 0 0.3
XBL ml vbp vddb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=4 m=36 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBPD vbp pdbn vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* codes from the always-on logic
VC0 cs0 0 PWL(0 0 45u 0 45.01u {vdd} 50u {vdd} 50.01u 0 55u 0 55.01u {vdd} 60u {vdd} 60.01u 0 65u 0 65.01u {vdd} 70u {vdd} 70.01u 0 75u 0 75.01u {vdd} 80u {vdd} 80.01u 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0 95u 0 95.01u {vdd} 100u {vdd} 100.01u 0 105u 0 105.01u {vdd} 110u {vdd} 110.01u 0 115u 0 115.01u {vdd} 120u {vdd} 120.01u 0)
RC0 cs0 coarse0 1k
VC1 cs1 0 PWL(0 0 50u 0 50.01u {vdd} 60u {vdd} 60.01u 0 70u 0 70.01u {vdd} 80u {vdd} 80.01u 0 90u 0 90.01u {vdd} 100u {vdd} 100.01u 0 110u 0 110.01u {vdd} 120u {vdd} 120.01u 0)
RC1 cs1 coarse1 1k
VC2 cs2 0 PWL(0 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0)
RC2 cs2 coarse2 1k
VC3 cs3 0 PWL(0 0 80u 0 80.01u {vdd} 120u {vdd} 120.01u 0 125u 0 125.01u {vdd})
RC3 cs3 coarse3 1k

XC vddc 0 pd vbp coarse0 coarse1 coarse2 coarse3 ichg gt_coarse

* ichg: a copy of the on steering switch into 0.3 V (the middle of the timing capacitor's ramp), the
* ichg wire and n-well of gt_tcap's wire-load estimate (8.5 fF); VICH senses the current
XST ichs 0 ichg ichg sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CICH ichg 0 8.5f
VICH ichs 0 0.3

.option method=gear reltol=1e-4
.control
set num_threads=1
save vbp ichg vich#branch vddc#branch
tran 2n 138u 0 20n
meas tran i0 avg vich#branch from=43u to=45u > /dev/null
meas tran i1 avg vich#branch from=48u to=50u > /dev/null
meas tran i2 avg vich#branch from=53u to=55u > /dev/null
meas tran i3 avg vich#branch from=58u to=60u > /dev/null
meas tran i4 avg vich#branch from=63u to=65u > /dev/null
meas tran i5 avg vich#branch from=68u to=70u > /dev/null
meas tran i6 avg vich#branch from=73u to=75u > /dev/null
meas tran i7 avg vich#branch from=78u to=80u > /dev/null
meas tran i8 avg vich#branch from=83u to=85u > /dev/null
meas tran i9 avg vich#branch from=88u to=90u > /dev/null
meas tran i10 avg vich#branch from=93u to=95u > /dev/null
meas tran i11 avg vich#branch from=98u to=100u > /dev/null
meas tran i12 avg vich#branch from=103u to=105u > /dev/null
meas tran i13 avg vich#branch from=108u to=110u > /dev/null
meas tran i14 avg vich#branch from=113u to=115u > /dev/null
meas tran i15 avg vich#branch from=118u to=120u > /dev/null
let iref = 22e-9
let kv = vector(16)
let kv[0] = i0/iref
let kv[1] = i1/iref
let kv[2] = i2/iref
let kv[3] = i3/iref
let kv[4] = i4/iref
let kv[5] = i5/iref
let kv[6] = i6/iref
let kv[7] = i7/iref
let kv[8] = i8/iref
let kv[9] = i9/iref
let kv[10] = i10/iref
let kv[11] = i11/iref
let kv[12] = i12/iref
let kv[13] = i13/iref
let kv[14] = i14/iref
let kv[15] = i15/iref
let bad = 0
* an average that found nothing leaves kv at 0: a missing current voids the figures
let kmin = vecmin(kv)
if kmin <= 0.1
  let bad = 1
end
let mstep = (kv[15] - kv[0])/15
let sw = 0
let kw = 0
let c = 0
while c < 15
  let st = abs((kv[c+1] - kv[c])/mstep - 1)
  if st > sw
    let sw = st
  end
  let c = c + 1
end
let c = 0
while c < 16
  let ke = abs(kv[c]/((11 + c)/12) - 1)*100
  if ke > kw
    let kw = ke
  end
  let c = c + 1
end
* charge beyond the settled current after coarse3 turns on at 87 us
meas tran qinj integ vich#branch from=124.9u to=126.9u > /dev/null
meas tran i8s avg vich#branch from=128u to=129.9u > /dev/null
let inj = (qinj - i8s*2u)*1e15
meas tran vb0 find v(vbp) at=124.9u > /dev/null
meas tran vbmax max v(vbp) from=124.9u to=129.9u > /dev/null
meas tran vbmin min v(vbp) from=124.9u to=129.9u > /dev/null
let kick = vbmax - vb0
if vb0 - vbmin > kick
  let kick = vb0 - vbmin
end
let kick_mv = kick*1e3
meas tran ipd avg vddc#branch from=133u to=138u > /dev/null
meas tran ichpd avg vich#branch from=133u to=138u > /dev/null
let ipd_na = -ipd*1e9
let ichpd_na = ichpd*1e9
let k0 = kv[0]
let k4 = kv[4]
let k8 = kv[8]
let k15 = kv[15]
if bad = 0
  echo "k0 = $&k0"
  echo "k4 = $&k4"
  echo "k8 = $&k8"
  echo "k15 = $&k15"
  echo "step_err_lsb = $&sw"
  echo "k_err_pct = $&kw"
else
  echo "a code current is missing: k figures not printed"
end
echo "inj_fc = $&inj"
echo "vbp_kick_mv = $&kick_mv"
echo "i_pd_na = $&ipd_na"
echo "ich_pd_na = $&ichpd_na"
.endc
.end
