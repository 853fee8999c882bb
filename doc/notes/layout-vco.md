# layout: vco in DRC, LVS and extraction

The drawn oscillator core (`layout/vco.py`, cell `vco`) passes the kit's DRC deck and matches ip/vco.sp in LVS. The tank is a column on each side of the centre line: the TopMetal2 trunk of outp (left) or outn (right) runs from its coil pad on the top edge down over the varactor coupling caps, the bank caps and the four core npns, and every cap's top plate reaches the trunk through TopVia2s. xfixed sits on the axis between the two pads, the varactor rows and xtune_c in the centre beside the coupling caps, the bank switches in the centre beside the bank caps, and the cross-coupling caps between the two core columns. The six tail units and their degeneration lie under the core, and the bias block with its filter and tap caps fills the lower half. vcc has its own pad left of outp. Each section below is one thing that the drawn checks or the extraction broke on the way, with its cause and fix. The figures come from signoff's drawn group and its extraction of the GDS that the layout script writes; none of them is simulated unless it says so.

## DRC: off-grid shapes in the mid varactor group

What failed: 3.1 off-grid rules on GatPoly, Cont, Metal1, Metal2 and the vias of the mid group's row.

Cause: xvar_mid is 7 um in 6 fingers, 1.1667 um each. The nmos PCell snaps the finger to 1.165 um, but the script drew the gate bar and the strip vias from 7/6, and from half a finger.

Fix: the script draws the mid row with the PCell's 1.165 um and puts derived heights on the 5 nm grid. The drawn row is 6.99 um wide, within LVS's 1% of the schematic's 7 um.

## DRC: implant and salicide block between resistor rows

What failed: pSD.b and EXTB.b (0.31 um), Sal.b (0.42 um), Sal.d and Sal.e between the two rotated drain-bias rhigh rows of each bank bit, and pSD.b between the tail's degeneration resistors and both the npn cells and the ptap rail.

Cause: at a 1.6 um row pitch the implant and salicide-block regions of neighbouring rhigh rows stood 0.2 um apart, too close to be separate and too far to merge. The tail resistors' pSD stood 0.24 um from the npn cells' and 0.08 um from the rail's.

Fix: the rows are 1.85 um apart, and the tail resistors and rail moved down by 0.1 and 0.4 um.

## DRC: gate bars and straps

What failed: Cnt.g (Cont outside Activ and GatPoly) and Cnt.d at the end contacts of every switch and varactor gate bar; Cnt.f, Gat.d and Cnt.e where bit 3's second switch row sat 2.6 um below the first; V1.c1 where a varactor's gate strap ended at its stack.

Cause: a contact is 0.16 um and a switch gate 0.13 um, so a bar that ended at the outer gates' edges left the end contacts hanging over. At 2.6 um the upper row's bar reached the lower row's active.

Fix: the bars run 0.1 um past the outer gates, the second switch row is 3.1 um down, and straps run 0.15 um past their via.

## DRC: TopMetal1 between neighbouring caps

What failed: TM1.b (1.64 um) between every pair of neighbouring tank caps in a column, and between the two cross-coupling caps.

Cause: neighbouring caps whose bottom plates are on different nets stand as close as their Metal5 allows (its enclosure twice and its space), 1.44 um from bank 3 up to mid (next section), which leaves their top plates 1.36 um apart even where both are outp.

Fix: TopMetal1 fills each gap between neighbours in a column that is under 1.72 um, over the narrower cap's width, for the whole column at once (filled zone by zone, the bank and varactor zones still left a notch where they meet). Those are the three 1.44 um gaps from bank 3 up to mid; the bank caps stand 2.6 to 3.8 um apart and mid and lo 1.8 um, so their top plates need no fill. The cross-coupling caps carry different top nets, so they stand 4 um apart.

## DRC: Metal5 beside the wide bottom plates

What failed: M5.e (8 items, 0.24 um asked) and M5.f (2 items, 0.6 um asked) in a KLayout run of the kit's rules outside signoff, at each gap of the varactor column from bank 3 up to lo. signoff's drc check passed that layout: the kit's deck as it runs reports neither rule there.

Cause: the column's caps stood 1.41 um apart, MIM to MIM, which leaves 0.21 um of Metal5 (Mn.b). Every bottom plate is wider than 0.39 um and faces its neighbour over more than 1 um, so Mn.e asks 0.24 um; the plates of mid and lo are 11.84 and 11.52 um wide and face each other over 11.52 um, so Mn.f asks 0.6 um.

Fix: `cap_gap()` sets each gap in the column from the narrower plate's width: 1.44 um, and 1.8 um between mid and lo. The column grew by 0.48 um upward from bank 3, and the cell is 16046 um2. In the extraction of commit 8ae46f5, var_lo to var_mid fell from 2.66 to 0.99 fF a side and outp's and outn's totals by under 0.1 fF, and the band table at tt moved by at most 59 ppm (`make band-table`). A stand-in run of both rules as worded (KLayout's projection space check of Metal1 to Metal5 beside the lines wider than the rule's width, not committed) found the 10 items on the former layout and none on this one or on div_front.

## DRC: vias on narrow Metal1 and the thick oxide

What failed: V1.c and V1.c1 at every Via1 on a 0.16 um source, drain or bus line of the bias block; NW.e1, TGO.a and TGO.b at the vcc well tie of the thick-oxide row.

Cause: a 0.19 um Via1 can't be enclosed by a 0.16 um line. The vcc tie was partly inside the pmosHV PCells' own ThickGateOx and stood 0.4 um inside its NWell, 0.62 um being needed.

Fix: every such via has a 0.29 um Metal1 pad. One ThickGateOx rectangle covers both thick-oxide rows and the whole tie, its lower edge at the nmosHV PCells' own, and the well encloses the tie by 0.62 um.

## DRC: small spacing and enclosure errors

The runs also gave TV2.c at the top collector's TopVia2 (the collector strip ended 0.2 um past it), TV1.d at xtune_c's island, M2.b where vdd's stack pad came 0.05 um from the bias_on line and where the core_bias and gate0 stubs met at one height, and M4.c1 and V4.c1 where a gate stack ended on Metal3 under a Via4. Each was fixed where it was drawn.

## LVS: varactor rows off tune_var

What failed: LVS counted 36 sg13_lv_nmos against 22 in the schematic (parallel ones as one), with unmatched source and drain nets.

Cause: each varactor row's Metal2 source and drain bar ran to the axis but had no Via2 onto the tune_var spine, so every row was a device of its own.

Fix: a Via2 on the axis for each row.

## LVS: units and segments

The kit's library holds the npn13G2 only at Nx=1, and the long resistors do not fit their places straight. The schematic therefore names what is drawn, with the values unchanged: the core pair is four Nx=1 units a side (xcore_p1 to xcore_n4), the tail six units (xtail1 to xtail6) with an 800 ohm rppd each (xtail_degen1 to 6, 800/6 ohm together), and these resistors are equal series segments: xtune_lift (2), xtune_r2 (4), xtune_r5 (2), xcore_r_bot (2) and every 20 kohm varactor gate bias (2 of 7 um). The extraction gives the core and tail units as parallel Nx=1 devices without the schematic's names, so a probe on one unit is not available.

## Extraction: outp and outn

What failed: the first matched layout (commit 0377a54) gave 35.0 fF on outp and 36.4 fF on outn, against the former estimate of 10 fF each.

Cause: both trunks ran about 150 um, through a row of their own for xfixed, a band for xtune_c and a varactor zone taller than its caps. A trial layout with a 50 um stub of trunk added on outp (not committed) gave 3.6 fF more, so every micrometre of trunk with no cap plate under it costs about 0.07 fF. A Metal5 and a TopMetal1 strip also ran down each core column to join the collectors.

Fix: the varactor gate-bias resistors went beside their caps, xtune_c under the varactor rows, and the tap lanes to the cell's edges, which shortened the trunks by 30 um and took outp from 34.4 fF (the cross-coupling caps below already apart, a step extracted but not committed alone) to 32.1 fF (commit 49b355d). Each collector then got its own Metal5 and TopMetal1 pad instead of the strips, and outp fell to 30.1 fF, outn to 31.6 fF. outn carries 1.5 fF more because xfixed's bottom plate, on Metal5, is outn. The routes to div_front and out_buffer (the former 5 fF estimates) and the coil's own capacitance are outside the cell.

## Extraction: differential and cross-coupling capacitance

What failed: 3.4 fF between outp and outn, and 1.2 fF between base_p and base_n.

Cause: the two cross-coupling caps faced each other 1.8 um apart on TopMetal1 and on Metal5.

Fix: they stand 4 um apart. In that step, extracted but not committed alone, outp to outn fell to 2.9 fF and base_p to base_n to 0.35 fF; the collector pads later took outp to outn to 2.5 fF.

## Varactors in the extraction

The varactors and the replica are drawn with the kit's plain nmos PCell, and LVS matches each group's fingers, merged in parallel, to the schematic's sg13_lv_nmos. The extraction gives one sg13_lv_nmos a finger (w=1.125u, 1.12u in the top group, 1.165u in mid; l=0.25u) with pre_layout=0, and rfmode=1 on every device whose gate net carries an rfmode=1 device in the schematic (the varactors and the replica, not the bank switches). It puts the whole tune_var diffusion on one finger. `python3 -m model.varactor_cv` sets each group's schematic varactor (one device, ng fingers, pre_layout=1) against its extracted fingers at tune_var 0.6 V and 1 GHz. At tt the fingers give within 1.1% of the schematic's capacitance with the channel on (gate 1.6 V above tune_var: lo -0.8%, mid -1.1%, hi -0.9%, top +0.7%) and 20% less with it off (0.4 V below: lo, mid and hi -20%, top -10%); ss_hot and ff_cold differ from these by under one percentage point. The extracted wiring adds 0.75 to 0.84 fF from each lo, mid and hi gate node to tune_var, in parallel with its varactor, and 9.5 fF at the top group's 94 fingers.

## Room for the re-sized caps

Each bank cap sits in a slot about 22% larger than its side, anchored at its inner top corner under the trunk, and xfixed (12.37 um) is centred in a slot of 16.45 um, 33% larger; their tabs follow the side constants at the top of the script. Between bank caps the Metal5 space is Mn.b's 0.21 um plus the upper slot's spare room, so a bank cap can grow to 0.03 um short of its slot before Mn.e fails, and bank 3 to 0.39 um short once bank 2 is over 8.8 um, for Mn.f. With the sides of commit 7c89545 (6% smaller than now) drawn at 125% and at 75%, the drawn check, which does not report these two rules, gave no DRC violation, and LVS differed from the schematic only in those caps' areas (trial runs, not committed).

## Extraction: capacitance of the fast nets

The table gives each fast net's total capacitance in the extracted netlist (every capacitor on the net, to any other net) and its part to vss, from `signoff extract signoff/vco.toml vco` on the GDS of commit d0f55bd, with the schematic's former estimate where there was one. The cell's area (vco.area_um2) is 16046 um2 on commit 8ae46f5.

| net | estimate (fF) | extracted (fF) | to vss (fF) |
|---|---|---|---|
| outp | 10 | 30.13 | 16.81 |
| outn | 10 | 31.62 | 18.11 |
| tail | 5 | 18.45 | 7.65 |
| base_p | | 10.11 | 4.48 |
| base_n | | 10.07 | 4.70 |
| tune_var | 3 | 36.88 | 11.72 |
| var_lo_p | | 9.06 | 3.80 |
| var_lo_n | | 9.22 | 3.96 |
| var_mid_p | | 10.33 | 2.95 |
| var_mid_n | | 10.35 | 2.99 |
| var_hi_p | | 7.51 | 2.35 |
| var_hi_n | | 7.53 | 2.37 |
| var_top_p | | 29.69 | 14.02 |
| var_top_n | | 29.88 | 14.29 |
| bank0_p | | 3.98 | 1.70 |
| bank0_n | | 3.84 | 1.54 |
| bank1_p | | 5.51 | 1.91 |
| bank1_n | | 5.50 | 1.72 |
| bank2_p | | 8.46 | 2.44 |
| bank2_n | | 8.47 | 2.13 |
| bank3_p | | 16.68 | 3.72 |
| bank3_n | | 16.50 | 3.13 |

outp to outn is 2.50 fF. Of outp's total, 16.8 fF is to vss, 6.7 fF to the varactor and bank bottom plates round its top plates, 2.5 fF to outn, 1.6 fF to tail, 1.6 fF to the two bases and 0.5 fF to tune_var. The tail's 18.5 fF holds 2 fF to each base and 1.8 fF to each output, where the npn13G2 cells' emitter pads lie 0.26 um from their base and collector strips, and 7.7 fF to vss. tune_var's includes 9.5 fF to each top varactor gate node through the rows' straps and bars, in parallel with those varactors. Each bank pair's bank_p to bank_n capacitance (1.0, 2.1, 4.1 and 8.4 fF for bits 0 to 3) lies across its switch, from the interleaved source and drain strips, and keeps the bank's binary weighting. The p and n halves of every pair differ by under 0.6 fF.
