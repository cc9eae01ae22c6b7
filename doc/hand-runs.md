# Hand runs outside CI

Runs made by hand on this machine (8 cores, ngspice 45, IHP SG13G2 0.3.0 models), schematic view
with estimated wire loads, on 2026-12-23 between 00:14 and 00:17 UTC, with the netlists of commit
"README results from the whole run; pending rows updated". They are records, not sign-off figures.

## Pulse bench at the five corners (design review R4: range ratio and peak; R1: pulse gain)

This table is of the first cut (2026-12-23 00:14 UTC), before the CSA, shaper and discriminator
passes of the margin work and before the layouts; the present figures, with the CSA and the shaper
extracted, are in the README's results table.

Command: `make pulse-corners` (that is, `signoff sim signoff/kabrel.toml pulse --corner C` for each
locked corner C). One 1000-electron hit per range; figures as the pulse bench defines them.

| corner | peak A (mV) | peak B (mV) | B/A | settle A (ns) | settle B (ns) | CSA step A (mV) | CSA step B (mV) | pulse gain A | pulse gain B | baseline - VREF (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 232 | 59.5 | 0.2565 | 4.895 | 4.893 | 25.19 | 6.393 | 9.213 | 9.307 | -0.6936 |
| ss_cold | 223.4 | 55.84 | 0.25 | 7.253 | 7.983 | 23.06 | 5.811 | 9.69 | 9.611 | -0.5658 |
| ss_hot | 201.3 | 49.75 | 0.2472 | 6.479 | 6.9 | 22.64 | 5.721 | 8.893 | 8.697 | -0.9433 |
| ff_cold | 242.5 | 63.15 | 0.2604 | 8.27 | 5.492 | 27.55 | 7.087 | 8.802 | 8.91 | -0.6467 |
| ff_hot | 210.2 | 55.67 | 0.2648 | 6.931 | 5.761 | 27.3 | 6.998 | 7.702 | 7.955 | -1.328 |

The range ratio stays within 0.247 to 0.265 (row 0.225 to 0.275). It follows the CSA's own step
ratio (0.252 to 0.257, centred by the CSA's sizing: ip/kabrel_csa.md) within 3%: the shaper's pulse
gain of range B differs from range A's by -2% (ss_hot) to +3% (ff_hot), as the two ranges' CSA
loops rise at different speeds.

## Operating point of every block at ss_cold (design review R5, R8)

Command: `make op-ss-cold` (`python3 tools/op_table.py ss_cold`, 2026-12-24 07:13 UTC, schematic
view with the channel's wire loads: the channel at rest, range A, with the hand corner header
benches/hand/corner_ss_cold.inc: ss MOS, wcs passives, 1.08 V, 0 C). Margin = |Vds| - |Vds,sat|
at rest; a hit adds about +25 mV at LOOP and -0.22 V at sh_out, and the pile-up of 30% occupancy
up to +130 mV at the CSA output (frames bench, csa_shift_mv).

### Operating point at ss_cold (channel at rest, range A)

Supply current 443.5 uA. Nodes: xch.csa_out 0.200 V, xch.csa_loop 0.540 V, in 0.543 V, xch.sh_out 0.699 V, xch.ib_csa 0.462 V, xch.ib_sh 0.416 V, xch.ib_disc 0.390 V, dout 0.000 V.

| device | type | Vgs (V) | Vds (V) | Vds,sat (V) | margin (mV) | Id (uA) | gm (uS) | |
|---|---|---|---|---|---|---|---|---|
| xbias.xm1 | nmos | 0.228 | 0.228 | 0.099 | 128 | 0.637 | 21.4 |  |
| xbias.xm2 | nmos | 0.166 | 0.512 | 0.098 | 414 | 0.627 | 22 |  |
| xbias.xm3 | pmos | 0.506 | 0.852 | 0.139 | 714 | 0.637 | 9.32 |  |
| xbias.xm4 | pmos | 0.506 | 0.506 | 0.139 | 368 | 0.627 | 9.18 |  |
| xbias.xmo1 | pmos | 0.506 | 0.618 | 0.139 | 480 | 6.31 | 92.4 |  |
| xbias.xmo2 | pmos | 0.506 | 0.664 | 0.139 | 525 | 6.32 | 92.5 |  |
| xbias.xmo3 | pmos | 0.506 | 0.690 | 0.139 | 552 | 6.33 | 92.6 |  |
| xbias.xmsd | pmos | 0.377 | 0.377 | 0.094 | 283 | 0.000329 | 0.0111 |  |
| xbias.xms1 | pmos | 0.476 | 0.703 | 0.100 | 603 | 0.000329 | 0.00937 |  |
| xbias.xms2 | nmos | 0.228 | 0.000 | 0.099 | -99 | 0.000329 | 0.0112 | under 50 mV |
| xbias.xms3 | nmos | -0.228 | 0.346 | 0.099 | 248 | 4.33e-10 | -6.05e-08 |  |
| xcsa.xm1 | pmos | 0.537 | 0.758 | 0.131 | 627 | 64.7 | 1.23e+03 |  |
| xcsa.xm2a | nmos | 0.462 | 0.322 | 0.162 | 159 | 23.7 | 281 |  |
| xcsa.xm2b | nmos | 0.462 | 0.322 | 0.162 | 159 | 23.7 | 281 |  |
| xcsa.xm2c | nmos | 0.462 | 0.322 | 0.162 | 159 | 23.7 | 281 |  |
| xcsa.xm3 | nmos | 0.449 | 0.218 | 0.114 | 104 | 6.53 | 143 |  |
| xcsa.xm4 | pmos | 0.531 | 0.540 | 0.150 | 390 | 6.53 | 84.4 |  |
| xcsa.xmf | nmos | 0.340 | 0.880 | 0.103 | 777 | 15.4 | 416 |  |
| xcsa.xmfs | nmos | 0.262 | 0.200 | 0.103 | 97 | 15.4 | 456 |  |
| xcsa.xswn | nmos | -0.540 | 0.039 | 0.105 | -66 | 3.07e-16 | -2.28e-07 | under 50 mV |
| xcsa.xswp | pmos | -0.501 | 0.039 | 0.107 | -68 | 5.72e-15 | -7.34e-07 | under 50 mV |
| xcsa.xscn | nmos | -0.540 | 0.039 | 0.105 | -66 | 4.73e-16 | -3.03e-07 | under 50 mV |
| xcsa.xscp | pmos | -0.501 | 0.039 | 0.107 | -68 | 7.27e-15 | -9.79e-07 | under 50 mV |
| xcsa.xchl | nmos | 0.501 | 0.000 | 0.105 | -105 | 2.49e-07 | 8.14e-06 | under 50 mV |
| xcsa.xhld | nmos | 0.501 | 0.000 | 0.105 | -105 | 1.88e-07 | 6.14e-06 | under 50 mV |
| xcsa.xhlr | pmos | 0.297 | 0.000 | 0.093 | -93 | 1.84e-07 | 6.45e-06 | under 50 mV |
| xcsa.xinp | pmos | 1.080 | 0.000 | 0.449 | -449 | 2e-06 | 4.92e-07 | under 50 mV |
| xcsa.xinn | nmos | 0.000 | 1.080 | 0.104 | 976 | 2.67e-08 | 6.82e-07 |  |
| xcsa.xrf | pmos | 0.261 | 0.003 | 0.093 | -90 | 3.81e-06 | 0.000136 | under 50 mV |
| xcsa.xrfd | pmos | 0.261 | 0.000 | 0.099 | -99 | 3.83e-06 | 0.000127 | under 50 mV |
| xcsa.xrfr | pmos | 0.297 | 0.297 | 0.093 | 204 | 0.0384 | 1.35 |  |
| xcsa.xrfs | nmos | 0.262 | 0.282 | 0.102 | 179 | 0.0384 | 1.1 |  |
| xcsa.xm1r | pmos | 0.501 | 0.501 | 0.118 | 383 | 2.25 | 55.2 |  |
| xcsa.xm1rs | nmos | 0.262 | 0.579 | 0.103 | 476 | 2.21 | 63.2 |  |
| xcsa.xrg | nmos | 0.277 | 0.000 | 0.096 | -96 | 2.79e-08 | 2.93e-07 | under 50 mV |
| xcsa.xrg2 | nmos | 0.277 | 0.000 | 0.096 | -96 | 2.79e-08 | 2.93e-07 | under 50 mV |
| xcsa.xrgf | pmos | 0.277 | 0.559 | 0.093 | 466 | 0.00109 | 0.038 |  |
| xcsa.xrgf2 | pmos | 0.277 | 0.559 | 0.093 | 466 | 0.00109 | 0.038 |  |
| xcsa.xrgm | pmos | 0.320 | 0.521 | 0.093 | 428 | 0.00109 | 0.0379 |  |
| xcsa.xrgm2 | pmos | 0.320 | 0.521 | 0.093 | 428 | 0.00109 | 0.0379 |  |
| xcsa.xpbd | pmos | 0.320 | 0.320 | 0.093 | 226 | 0.0494 | 1.71 |  |
| xcsa.xpbs | nmos | 0.262 | 0.760 | 0.102 | 658 | 0.0494 | 1.38 |  |
| xcsa.xmb0 | nmos | 0.462 | 0.462 | 0.162 | 299 | 6.31 | 73.2 |  |
| xcsa.xmb1 | nmos | 0.462 | 0.549 | 0.162 | 386 | 6.52 | 74.7 |  |
| xcsa.xmpb | pmos | 0.531 | 0.531 | 0.150 | 381 | 6.52 | 84.4 |  |
| xcsa.xmpc | pmos | 0.531 | 0.309 | 0.150 | 159 | 12.8 | 165 |  |
| xcsa.xmgb | nmos | 0.322 | 0.771 | 0.105 | 666 | 12.8 | 329 |  |
| xcsa.xmpw | pmos | 0.531 | 0.818 | 0.150 | 668 | 3.31 | 42.8 |  |
| xcsa.xmbw | nmos | 0.262 | 0.262 | 0.103 | 159 | 3.31 | 97.3 |  |
| xsh.xmb0 | nmos | 0.416 | 0.416 | 0.126 | 291 | 6.32 | 107 |  |
| xsh.xmr1 | nmos | 0.416 | 0.558 | 0.130 | 428 | 13.9 | 218 |  |
| xsh.xmr2 | nmos | 0.416 | 0.392 | 0.130 | 262 | 12.5 | 202 |  |
| xsh.xmpb | pmos | 0.522 | 0.522 | 0.138 | 384 | 13.9 | 211 |  |
| xsh.xmpcb | pmos | 0.547 | 0.547 | 0.137 | 410 | 12.5 | 195 |  |
| xsh.xmpct | pmos | 0.688 | 0.141 | 0.233 | -92 | 12.5 | 76.2 | under 50 mV |
| xsh.xmpr3 | pmos | 0.522 | 0.363 | 0.138 | 225 | 13.4 | 203 |  |
| xsh.xmncb | nmos | 0.482 | 0.482 | 0.125 | 358 | 13.4 | 222 |  |
| xsh.xmnct | nmos | 0.717 | 0.235 | 0.289 | -54 | 13.4 | 68.4 | under 50 mV |
| xsh.xmt | nmos | 0.416 | 0.277 | 0.130 | 147 | 182 | 3.04e+03 |  |
| xsh.xm1 | nmos | 0.422 | 0.643 | 0.109 | 533 | 90.6 | 1.97e+03 |  |
| xsh.xm2 | nmos | 0.423 | 0.637 | 0.110 | 527 | 91.4 | 1.98e+03 |  |
| xsh.xmp1 | pmos | 0.522 | 0.160 | 0.138 | 23 | 109 | 1.64e+03 | under 50 mV |
| xsh.xmp2 | pmos | 0.522 | 0.166 | 0.138 | 29 | 110 | 1.65e+03 | under 50 mV |
| xsh.xmp3 | pmos | 0.528 | 0.220 | 0.127 | 94 | 18.8 | 336 |  |
| xsh.xmp4 | pmos | 0.522 | 0.485 | 0.124 | 361 | 18.5 | 346 |  |
| xsh.xmn3 | nmos | 0.452 | 0.434 | 0.115 | 319 | 18.8 | 375 |  |
| xsh.xmn4 | nmos | 0.466 | 0.178 | 0.120 | 58 | 18.5 | 372 |  |
| xsh.xmn5 | nmos | 0.429 | 0.266 | 0.132 | 133 | 18.8 | 303 |  |
| xsh.xmn6 | nmos | 0.429 | 0.251 | 0.132 | 119 | 18.5 | 300 |  |
| xdisc.xmb | nmos | 0.390 | 0.390 | 0.129 | 261 | 6.33 | 105 |  |
| xdisc.xmt | nmos | 0.390 | 0.270 | 0.127 | 143 | 22.2 | 384 |  |
| xdisc.xmv | nmos | 0.643 | 0.643 | 0.292 | 351 | 1.04 | 6.1 |  |
| xdisc.xm1 | nmos | 0.340 | 0.227 | 0.101 | 125 | 2.08 | 65.9 |  |
| xdisc.xm2 | nmos | 0.429 | 0.137 | 0.118 | 19 | 19.1 | 398 | under 50 mV |
| xdisc.xmc1 | nmos | 0.417 | 0.543 | 0.102 | 441 | 2.08 | 67.1 |  |
| xdisc.xmc2 | nmos | 0.506 | 0.304 | 0.115 | 189 | 19.1 | 393 |  |
| xdisc.xmhd | nmos | 0.410 | 0.410 | 0.133 | 277 | 0.865 | 13.7 |  |
| xdisc.xmh | nmos | 0.410 | 0.000 | 0.138 | -138 | 5.54e-07 | 8.22e-07 | under 50 mV |
| xdisc.xs1 | nmos | -0.000 | 1.040 | 0.105 | 935 | 1.7e-07 | 5.03e-06 |  |
| xdisc.xmt2 | nmos | 0.390 | 0.404 | 0.131 | 273 | 10.7 | 171 |  |
| xdisc.xm21 | nmos | 0.307 | 0.305 | 0.100 | 205 | 0.0505 | 1.76 |  |
| xdisc.xm22 | nmos | 0.636 | 0.014 | 0.193 | -179 | 10.6 | 69 | under 50 mV |
| xdisc.xd21 | pmos | 0.371 | 0.371 | 0.099 | 271 | 0.0505 | 1.63 |  |
| xdisc.xd22 | pmos | 0.662 | 0.662 | 0.214 | 447 | 10.6 | 86.9 |  |
| xdisc.xm8 | pmos | 0.371 | 0.910 | 0.099 | 810 | 0.0548 | 1.79 |  |
| xdisc.xm7 | pmos | 0.662 | 0.515 | 0.214 | 301 | 10.3 | 85 |  |
| xdisc.xm9 | nmos | 0.565 | 0.565 | 0.210 | 355 | 10.3 | 85.3 |  |
| xdisc.xm10 | nmos | 0.565 | 0.170 | 0.210 | -39 | 8.57 | 68.9 | under 50 mV |
| xdisc.xi1n | nmos | 0.170 | 1.054 | 0.105 | 948 | 4.53e-05 | 0.00149 |  |
| xdisc.xi1p | pmos | 0.910 | 0.027 | 0.333 | -306 | 8.52 | 23.2 | under 50 mV |
| xdisc.xi2n | nmos | 1.054 | 0.000 | 0.369 | -369 | 4.08e-06 | -3.17e-06 | under 50 mV |
| xdisc.xi2p | pmos | 0.027 | 1.080 | 0.108 | 972 | 1.7e-06 | 5.02e-05 |  |

23 of 92 devices under 50 mV of margin at rest (switches, diodes, cascode-gate and replica devices are not meant to be saturated).

Devices under 50 mV at rest, by kind: off switches and holders (the CSA's range switches XSWN,
XSWP, XSCN, XSCP, the holders XCHL, XHLD, XHLR, the RANGE inverter's off device XINP); R_F (XRF and
its drain half XRFD, a resistor at near-zero Vds by design) and its gate's pseudo-resistors XRG,
XRG2; the start-up branch's off device XMS2; the shaper's triode replicas XMPCT and XMNCT (triode
by design); the discriminator's hysteresis source XMH (off while DOUT is low), its steered-off
second-stage side (XM22), its output mirror XM10 (in triode, carrying the feedback resistor XRF's
current at rest) and its inverters at a rail (XI1P, XI2N); and XM2, the discriminator's pair
device on INN, which carries the whole tail at rest (19 mV). Signal-path devices that miss the
plan's 50 mV rule at ss_cold: the shaper's PMOS fold sources XMP1 and XMP2 (23 and 29 mV); listed
in signoff/pending as headroom_ss.

## Run time of each bench at tt (design review R12)

Command: `make bench-times` (each bench by `signoff sim signoff/kabrel.toml BENCH --corner tt`,
wall-clock seconds on this 8-core machine; the offset bench runs its 60 mismatch samples side by
side, the frames bench runs at 10 ns and at 7.5 ns frames).

| bench | runs at tt | seconds |
|---|---|---|
| frames | 2 (10 ns and 7.5 ns frames) | 31 |
| pulse | 1 | 7 |
| noise | 1 | 4 |
| offset | 60 (30 samples, 0 and 85 C, 1.08 V) | 41 |
| loops | 1 | 7 |
| startup | 1 | 5 |

The whole `signoff run signoff/kabrel.toml` (every bench at the five corners, and fault 1) took
2 min 26 s on this machine at 00:11 UTC, before the model bench; CI prints its own times.

### The model bench

One corner of the model bench runs 28 decks and a 100 ns bias deck, four at a time, then the fits
and the model. CPU seconds of each deck at ss_cold, each rerun alone from the folder of `signoff
sim signoff/kabrel.toml model --corner ss_cold` (2026-12-23 21:55 UTC, eight decks side by side):

| deck | CPU s |
|---|---|
| frames (the transistors' pattern) | 49.7 |
| csa_pileup (200 frames of the CSA at 30% occupancy) | 43.1 |
| pulse | 12.8 |
| rf_iv | 10.2 |
| shaper_step | 9.1 |
| offset, one of 20 samples | 7.1-8.0 (4.2 once the deck stops at DOUT's rise) |
| noise | 6.6 |
| disc_trip and disc_step | 3.6 |

The fits took 24 s of Python at tt, most of it the gate fit, and the 1e6-frame model run 61 s
(21:13 UTC). With the deck order, the fits beside the offset samples, the offset deck's stop and
the model built at -O2, the bench at tt took 122 s instead of 155 s (`signoff sim
signoff/kabrel.toml model --corner tt`, 22:01 and 21:13 UTC). Its figures are the same but for the
last digits that the offset samples give (offset mean 1.49976 against 1.49977 mV); the model run
(58 s) is now the longest single step.
