# kabrel_channel

The channel top (ip/kabrel_channel.spice) joins the four blocks and closes the two loops at this
level: the CSA's LOOP to its FB, and the shaper's OUT to its FB. It is not a listed cell. Every
channel bench and the model bench's whole-channel decks include it, and benches/model/shaper_step.sp
takes the same wire-load parameters for the shaper and discriminator it wires on its own.

## Ports

| port | direction | use |
|---|---|---|
| IN | in | pixel (50 fF), hit current out of IN |
| RANGE | in | 0: range A, 1: range B; static |
| VREF | in | shaper baseline, 0.70 V through 1 kΩ |
| VTH | in | discriminator threshold, VREF − 90 mV through 1 kΩ |
| DOUT | out | one rising edge per hit; drives 10 fF |
| VDD, VSS | supply | 1.08 to 1.32 V |
| VDD_SU | supply | the bias block's start-up branch; tie to VDD |

## Floorplan

Coordinates are in µm, with the CSA's own cell origin as the channel's origin. The CSA and the
shaper are drawn, so their outlines and pins are those of build/layout/*.gds (`make layout`).
The discriminator and the bias are not drawn yet, and their outlines are estimates from their
device areas.

| block | outline (x, y) | pins that the wires below use |
|---|---|---|
| kabrel_csa | −12.5 to 72.2, 0 to 112.6 | IN (12.6, 60.3) and FB (5.2, 53.6) inside the cell, LOOP (21.0, 93.8), OUT (24.0, 95.9), RANGE (27.8, 112.3) and IB (38.2, 112.3) on its top edge |
| routing channel | −35 to 72.2, 112.6 to 118.6 | RANGE, IB_CSA, VDD and VSS along the CSA's top edge |
| kabrel_shaper | 7.5 to 66.4, 118.6 to 200.7 (cell shifted by 17.07, 120.6) | IN (24.0, 118.9) above the CSA's OUT, OUT (13.8, 144.2) and FB (13.8, 143.5) side by side on its left edge, VREF (20.1, 200.4) and IB (41.1, 200.4) on its top edge |
| kabrel_disc | about −35 to 5.5, 128 to 158 | INN (sh_out) at its right edge, facing the shaper's OUT |
| kabrel_bias | about −35 to 5.5, 163 to 200 | IB_DISC down to the discriminator, IB_SH and IB_CSA along the top and left |
| routing channel | −35 to 72.2, 200.7 to 206.7 | VREF, IB_SH along the shaper's top edge |

The channel is about 107 × 207 µm. The shaper sits on the CSA so that csa_out is a short
vertical, and the discriminator sits beside the shaper's OUT and FB pins so that sh_out is short.

## Wire loads

Each wire that joins two blocks is a capacitor to VSS (Cw_* in ip/kabrel_channel.spice, values in
its global .param lines). Per µm of a 0.3 µm wire in the open we use what Magic extracts with the
kit's tech for a 100 µm wire over substrate (`ext2spice cthresh 0`, 2026-12-24): Metal3 0.066 fF,
Metal4 0.061 fF, Metal5 0.057 fF. The IN entry adds about 0.9 fF for the via stack's pads.
The CSA's LOOP–FB strap crosses the drawn CSA, so it was drawn on the CSA's GDS and extracted.

| net | route | length (µm) | Cw (fF) |
|---|---|---|---|
| IN | detector bump on TopMetal2 over the CSA's IN pin, via stack and Metal5 | 20 | 2.0 |
| csa_loop | LOOP–FB strap on Metal5: up from LOOP, left along y 97.6 to x −1.0, down, and into C_F1's FB tab from below, so that it passes round IN's TopMetal1 wire and vertical | 83 | 2.9 (extracted; IN coupling +0.002 fF) |
| csa_out | Metal4 from the CSA's OUT up to the shaper's IN | 23 | 1.4 |
| sh_out | OUT–FB strap (1 µm of Metal4), then Metal3/Metal4 to the discriminator's input pair | 21 | 1.4 |
| ib_csa | Metal3 from the bias down the left and along the lower channel | 88 | 5.8 |
| ib_sh | Metal3 along the upper channel to the shaper's IB | 60 | 4.0 |
| ib_disc | Metal3 from the bias to the discriminator below it | 20 | 1.3 |
| VREF | Metal3 from the channel's left edge to the shaper's VREF | 57 | 3.8 |
| VTH | Metal3 from the left edge to the discriminator's INP | 30 | 2.0 |
| RANGE | Metal3 from the left edge along the lower channel to the CSA | 65 | 4.3 |

The LOOP–FB strap's load comes from benches/hand/csa_loop_strap.tcl, which extracts the drawn CSA
with and without the strap into bare.spice and strap.spice of the folder it runs in (after `make
layout`: `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PROJECT/benches/hand/csa_loop_strap.tcl < /dev/null`). The load is the joined net's total
capacitance less LOOP's and FB's without the strap: the joined net carries 20.88 fF against
9.89 fF on LOOP and 8.10 fF on FB without it, and IN's coupling to the two goes from 0.273 to 0.275 fF (2026-12-24). A route straight down from
LOOP to FB past IN's wire adds 2.2 fF but 0.064 fF of IN–FB coupling, which is 1.5 % of C_F in
range A and moves the range ratio, so the strap goes round IN.

The sensitive loads are csa_loop (each fF costs about 2 % of the CSA's range-A loop bandwidth,
ip/kabrel_csa.md) and sh_out, which loads the shaper's OTA and sets how far its pulse rings
(ip/kabrel_shaper.md, Damping). The IB lines, VREF, VTH and RANGE are held at low impedance.
