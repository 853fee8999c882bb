# layout: div_front in DRC, LVS and extraction

The drawn div_front passes the kit's DRC deck and matches its schematic in LVS. Each section below is one thing that the drawn checks or the extraction broke on the way there, with its cause and fix. The figures come from signoff's drawn group and its extraction of the GDS that the layout script writes; none of them is simulated.

## DRC: the 8 um cmim's top plate

What failed: a TopMetal1 pad drawn from the MIM edge of the bias decoupling cap (xcin) out to its TopVia1 gave TM1.b (notch) and MIM.e (TopMetal1 space to MIM).

Cause: KLayout's cmim PCell draws the top plate 0.22 um inside the MIM at 8 um, but 0.04 um outside it at 3.7 um and 10 um. The pad ended at the MIM edge and left a 0.22 um gap to the plate.

Fix: the script draws the plate again over the whole MIM with the same 0.04 um overhang as the other sizes, and the pad starts at that edge. Any cap drawn at a new size needs its plate checked the same way.

## DRC: a TopMetal1 sliver at the tail decoupling cap

What failed: TM1.a (width) at the corner where the pad to xcbt's top plate met the plate.

Cause: the pad reached 0.04 um above the plate's lower edge and 0.5 um past its side, which left a 0.04 um strip of TopMetal1.

Fix: the pad lies within the plate's width and ends on its edge.

## DRC: small spacing and enclosure errors

The first full run also gave TGO.b (the thick-oxide rectangle 0.21 um from the logic's substrate tap, 0.27 um needed), Via1 enclosures on the 0.16 um source and drain strips, a Via1 5 nm off its Metal2 wire, a drain via placed above its strip (M1.d and M1.b), a Metal5 enclosure at a Via4, and a Metal3 via pad 0.055 um from the vbt track. Each was fixed where it was drawn: the oxide is cut back to the PCell's own 0.52 um, every via on a strip gets a 0.29 um Metal1 pad, and the couplers' shunt plates reach vss through a Via4 straight onto the Metal4 rail.

## LVS: ideal elements and merged devices

What failed: LVS refused the schematic's estimated wire loads (cw_bp to cw_outn), and could not match an Nx=2 npn13G2 or a 37 um rhigh.

Cause: an extracted layout has no ideal capacitors, and the kit library holds the npn13G2 only at Nx=1. A 37 um straight rhigh does not fit the block's height.

Fix: the wire-load estimates are gone from the schematic, since the extraction now gives them. The buffer tail is two Nx=1 devices (xqbt1, xqbt2), and the 100 kohm bleed is five 7.4 um segments in series (xrbl1 to xrbl5). The values are unchanged.

## LVS: the reset switch's four gates

What failed: the layout held six hv NMOS against three in the schematic, and the reset switch xmrr came out as four devices with a gate each.

Cause: the script's MOSFET helper took the total width (10 um) as the finger height when it placed the poly bar that joins the gates, so the bar lay 7.5 um above the 2.5 um fingers.

Fix: the helper divides the width by the number of fingers.

## LVS: vbt shorted to vbs and runb

What failed: one layout net held the tail bias, the slave tail's bias and the inverted run, and the slave switches were shorted across.

Cause: the Metal2 pad of the via stack that takes runb down to the slave switches' gates sat on the vbt lane in Metal2, and vbs crossed the same lane in Metal2. DRC can't see a short between two shapes on one layer.

Fix: runb drops to its gates below the PMOS row, and vbs climbs on Metal3. Before you add a stack next to a lane, check its pads against every lane of that metal.

## LVS: rst shorted to vss

What failed: the reset net rst was found on vss.

Cause: the helper that places an nmos under a pmos tied the nmos's first strip to the logic's vss rail. In the NOR's second nmos that strip is the rst drain.

Fix: each source is tied to the rail by its own line.

## Extraction: capacitance against the estimates

What failed: the first extraction gave 2.6 fF between outp and outn, and 3.6 fF between the slave's emitter nodes sd and sh. The two output crossing lanes ran 17 um side by side on Metal4 at 0.4 um, and so did the sd and sh lanes.

Fix: the outn crossing moved 2.4 um above the outp one, the sh lane 1.5 um below the sd lane, the sd tracks out to 13.1 um from the axis, and the slave tail lane 2.1 um away from the clock load's top. outp to outn fell to 0.87 fF. The couplers moved up beside the buffer, and the series caps (xccp, xccn) turn their top plates to the base, so the bottom plate's Metal5 loads the tank instead of bp and bn. That took bp from 5.25 fF to 4.3 fF.

The table gives each fast net's total capacitance in the extracted netlist (every capacitor on the net, to any other net) against the schematic's former estimate.

| net | estimate (fF) | extracted (fF) | to vss (fF) |
|---|---|---|---|
| ckp | 3 | 3.16 | 1.39 |
| ckn | 3 | 3.13 | 1.43 |
| mqp | 2 | 4.99 | 1.91 |
| mqn | 2 | 5.21 | 1.83 |
| outp | 4 | 6.75 | 2.92 |
| outn | 4 | 7.44 | 3.35 |
| bp | 1 | 4.32 | 2.69 |
| bn | 1 | 4.34 | 2.71 |

The latch nets carry more than the estimates because the npn13G2 cell's own collector and base strips and pads count as wiring, and mqp and mqn run 15 um from the hold pair up to their loads. outn carries about 0.7 fF more than outp, from the reset resistor's contact and its crossing tracks, which sit 2.4 um higher. The estimates of the outputs did not include the route to the next stage, and neither does this extraction.
