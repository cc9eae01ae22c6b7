# kabrel_bias — beta-multiplier bias with start-up

Self-biased current reference for the kabrel channel, IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C).
It supplies three 10 uA currents (at tt), each sourced from VDD, into the NMOS input diodes of
the CSA, shaper and discriminator.

Netlist: `ip/kabrel_bias.spice`. It uses kit devices only (sg13_lv_nmos/pmos, rhigh, cap_cmim) and Cw_* wire-load estimates.

## Ports

`.subckt kabrel_bias IB_CSA IB_SH IB_DISC VDD_SU VDD VSS`

| pin | dir | description |
|-----|-----|-------------|
| IB_CSA  | out | 10 uA (tt), sourced from VDD into kabrel_csa IB (NMOS diode, 0.35-0.6 V) |
| IB_SH   | out | 10 uA (tt), into kabrel_shaper IB |
| IB_DISC | out | 10 uA (tt), into kabrel_disc IB |
| VDD_SU  | supply | supply of the start-up branch only; tie to VDD (a bench measures its current here) |
| VDD, VSS | supply | 1.2 V nominal |

## Circuit

- **Core:**
  - XM1 is the unit NMOS diode, 20u/1u. XM2 is K = 8 units, 160u/1u with 5 um fingers.
    Both run in weak-to-moderate inversion at about 1 uA per branch.
  - XR1 is an rhigh resistor, 1u/50u (about 60 kOhm), in the source of XM2.
  - XM3/XM4 form a 1:1 PMOS mirror (2u/2u).
  - The branch current is I0 ≈ n·U_T·ln(K)/R1. So a weak-inversion gm biased from these
    currents, gm = I/(n·U_T) ≈ ln(K)/R1, follows 1/R of rhigh. The shaper's tau_LP, set by
    its own rhigh, tracks it.
  - XCVP, a 0.1 pF cmim cap from VP to VDD, keeps VSG steady on supply steps.
- **Outputs:** XMO1/XMO2/XMO3 are three separate PMOS devices, 20u/2u (10 × the core unit), giving 10 uA each.
  - They are not cascoded. At ss_cold, VSG is 0.51 V, which leaves 0.57 V from VDD to the gate.
    A client diode at up to 0.6 V leaves no room for a second saturated device.
  - L = 2u gives 1.5-3.2 % load regulation from 0.3 V to 0.8 V instead.
- **Start-up:** all start-up devices are on VDD_SU.
  - XMSD (diode) and XMS1 (0.15u/40u, gate on VN) are a starved pull-up on XS. With XMS2 they form
    a starved inverter on VN. XMS2 pulls XS down once VN is up.
  - While VN is at 0 V, XS rises and XMS3 pulls current from VP into VN.
  - Once the core runs, VN turns XMS2 on and XS falls below VN, so XMS3 is cut off (Vgs < 0).
    Only XMS1's residual current is left. Its length and its gate on VN hold it below 100 nA by
    design, and the start-up bench measures at most 35 nA.

### Device sizes

| device | size | reason |
|---|---|---|
| XM1 | 20u/1u, 4 fingers | unit diode, W/L = 20, inversion coefficient about 0.3 at 1 uA; sigma(Vt) about 0.9 mV against the ~70 mV ΔVgs of the core |
| XM2 | 160u/1u, 32 fingers | K = 8 units of XM1 with the same 5 um fingers, so n·U_T·ln 8 ≈ 70 mV falls across R1 |
| XR1 | rhigh 1u/50u | about 60 kOhm, which sets I0 = n·U_T·ln 8/R1 ≈ 1 uA at tt |
| XM3, XM4 | 2u/2u | PMOS unit and its matched mirror diode; L = 2u keeps the channel-length-modulation error between the two branches small |
| XCVP | cmim 8u × 8u | about 0.1 pF from VP (the mirror gate) to VDD. It filters VP, holds VSG on supply steps, and is small enough for a fast start |
| XMO1–XMO3 | 20u/2u, 10 fingers | 10 × the XM4 unit for 10 uA; one device per client; L = 2u for output resistance, with Vsd ≥ 0.2 V left at 1.08 V |
| XMSD | 0.15u/10u | diode drop (about 0.35 V at nA) that lowers XMS1's VSG and divides its residue by 5 to 10 |
| XMS1 | 0.15u/40u | weak pull-up, W/L = 1/267; its gate on VN weakens it once VN rises |
| XMS2 | 8u/0.5u, 2 fingers | once VN is up (≥ 0.1 V) it sinks XMS1's residue with XS well below VN |
| XMS3 | 1u/0.5u | kick device from VP to VN while XS is high; Vgs = XS − VN < 0 after start-up |

| wire load | value | what it stands for |
|---|---|---|
| Cw_vn | 5 fF | VN routing across the XM1, XM2 and XMS2 gates (about 60 um) |
| Cw_vp | 8 fF | VP routing to the three output mirrors (about 100 um) |
| Cw_sr | 2 fF | XM2's source to R1 |
| Cw_xs, Cw_sa | 1 fF each | the local start-up nodes |

## Results (hand benches, ngspice-45, kit models, 2026-12-22)

### Start-up (`benches/hand/bias_startup.sp`)

Each output feeds an NMOS diode load (2u/1u, diode-connected). VDD ramps from 0 to vdd in
10 us, and again in 100 ns. Values are read at 20 us. t_up is the time for IB_DISC to reach
90 % of its final value.

| corner | IB_CSA / IB_SH / IB_DISC (uA) | start-up branch I(VDD_SU) after start-up | own current (core + start-up) | diode V | t_up, 10 us ramp | t_up, 100 ns ramp |
|---|---|---|---|---|---|---|
| tt      | 10.01 / 10.01 / 10.01 | 8.2 nA  | 2.00 uA | 0.419 V | 7.37 us | 0.69 us |
| ss_cold | 6.32 / 6.32 / 6.32    | 0.33 nA | 1.26 uA | 0.435 V | 9.03 us | 1.59 us |
| ss_hot  | 10.16 / 10.16 / 10.16 | 2.1 nA  | 2.04 uA | 0.455 V | 7.62 us | 0.80 us |
| ff_cold | 12.15 / 12.15 / 12.15 | 30.6 nA | 2.44 uA | 0.397 V | 7.13 us | 0.50 us |
| ff_hot  | 19.39 / 19.39 / 19.39 | 34.5 nA | 3.90 uA | 0.443 V | 7.12 us | 0.37 us |

- The start-up branch current is below 100 nA at every corner.
- The block's own current is ≤ 3.9 uA (budget 10 uA). At tt the total is 32.0 uA including the three outputs (budget 40 uA).
- Both ramps bring the core up at every corner.
- The zero-current state does not survive. The transient starts from all nodes at 0 V, and the DC sweep below starts at VDD = 0.

### Output current vs VDD (`benches/hand/bias_dc.sp`)

DC sweep of VDD from 0 to 1.32 V. IB_DISC in uA:

| corner | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|---|---|---|---|---|---|
| tt      | 5.10 | 7.27 | 7.93 | 8.44 | 8.91 | 9.32 | 9.62 | 10.01 | 10.36 |
| ss_cold | 2.63 | 4.56 | 5.07 | 5.45 | 5.80 | 6.10 | 6.32 | 6.61 | 6.87 |
| ss_hot  | 4.32 | 7.16 | 8.32 | 8.89 | 9.40 | 9.84 | 10.16 | 10.60 | 10.97 |
| ff_cold | 7.16 | 8.78 | 9.44 | 10.02 | 10.54 | 10.99 | 11.32 | 11.76 | 12.15 |
| ff_hot  | 10.06 | 13.94 | 15.36 | 16.24 | 17.00 | 17.67 | 18.16 | 18.81 | 19.39 |

Across the supply range (1.08-1.32 V at tt) the current is 9.62-10.36 uA, about ±3.7 %.
The main cause is channel-length modulation in the 1u/2u core devices.

### Load regulation (`benches/hand/bias_loadreg.sp`)

IB_DISC is forced from 0.3 V to 0.8 V. Currents in uA:

| corner | 0.3 V | 0.45 V | 0.6 V | 0.8 V | change 0.3→0.8 V |
|---|---|---|---|---|---|
| tt      | 10.05 | 10.00 | 9.94 | 9.83 | −2.2 % |
| ss_cold | 6.36 | 6.32 | 6.26 | 6.15 | −3.2 % |
| ss_hot  | 10.22 | 10.17 | 10.10 | 9.94 | −2.7 % |
| ff_cold | 12.18 | 12.13 | 12.07 | 11.96 | −1.9 % |
| ff_hot  | 19.45 | 19.39 | 19.30 | 19.16 | −1.5 % |

### Core node voltages (op)

| corner | VN | VP |
|---|---|---|
| tt | 0.173 V | 0.717 V |
| ss_cold | 0.228 V | 0.574 V |
| ss_hot | 0.162 V | 0.569 V |
| ff_cold | 0.162 V | 0.864 V |
| ff_hot | 0.104 V | 0.842 V |

Commands: `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER), with DECK bias_startup, bias_dc or bias_loadreg.
- For the 100 ns ramp, apply `sed "s/tramp=10u/tramp=100n/"`.

## Notes for the channel

- **The output current follows n·U_T/R by design, not a constant:**
  - range over the corners: 6.3 uA (ss_cold) to 19.4 uA (ff_hot);
  - drivers: the rhigh wcs/bcs spread and its temperature coefficient, multiplied by U_T.
  - Blocks that need a fixed current must allow for a factor of 0.63 to 1.94. Blocks that use gm·R products track it.
  - At ff_hot the three client blocks draw about twice their tt current. The power limit is set at tt only.
- **Settling time:** the core reaches 90 % at about 0.4-1.6 us after VDD is up (100 ns ramp).
  That is the core's settling time, not the channel's ready time. The channel is verified to
  count right from 10 us after a 10 us supply ramp (the startup bench, the one start-up case
  tested). After a fast supply ramp it loses hits and makes edges in empty frames for several
  microseconds after the core has settled: the CSA's input IN recharges through R_F while
  R_F's gate returns to its operating point.
- **VDD_SU** must be tied to VDD. Leaving it open disables start-up.
- **Mismatch:** the three outputs are separate devices. Their mismatch against each other
  (20u/2u, sigma(Vt) about 0.35 mV) is well below 1 %. Mismatch was not run here.
