# Switched emitter follower: first sizing

The switched emitter follower (SEF) holds the sample. Each side has a follower Q_F whose base is fed from the SPA output through R_H and whose emitter is the hold node H with C_H to ground. A switched tail steers I_SEF either through the track switch Q_T into H, or through the hold switch Q_H into the base node B, so that B falls by I_SEF (R_L + R_H) and Q_F turns off. Under the two switches sit a cascode HBT, the tail HBT, its emitter resistor R_E and an sg13_lv_nmos power-down switch. The stabilisation branch is a copy of all of this (Q_G, R_J, its own switched tail) whose capacitor C_H2 = C_H runs from its emitter to the emitter node S of the principal branch's switches. While C_H charges, C_H2 injects the same current into S, so Q_F's emitter current and its Vbe stay constant. A MIM capacitor C_FF from the opposite input to H cancels the charge that crosses Q_F's base-emitter capacitance in hold.

The netlist is rendered from pantas/templates/tha_sef.spice.j2 and sizing/tha.toml into cells/tha_sef.spice. The sizing below is a first point from the architecture's budget; the hand equations of the THA will replace it.

## Ports

| port | direction | level | function |
|---|---|---|---|
| INP, INN | input | VCC - 0.25 V in track, 0.5 Vpp differential | SPA outputs, each with R_L = 147 ohm to VCC |
| HP, HN | output | about VCC - 1.1 V | hold nodes, to the output pair |
| CKP, CKN | input | high VCC - 1.1 V, low VCC - 1.5 V | SEF clock; CKP high means track |
| VCB | input | 1.65 V | cascode base, from the bias cell in both modes |
| VTB | input | about 1.1 V | tail base, from the reference cell |
| EN | input | 1.2 V CMOS | high: active |
| VCC, GND | supply | 3.3 V, 0 V | |

## Sizing

| item | value | reason |
|---|---|---|
| I_SEF | 1.2 mA per branch, four branches | the architecture's SEF budget |
| C_H, C_H2 | 4 MIM units of 4.05 um, 101 fF | near 100 fF, kT/C of 0.29 mV differential |
| Q_F, Q_G | npn13G2 Nx = 2 | see below |
| Q_T, Q_H | Nx = 1 | 1.2 mA is near the peak fT of one emitter |
| cascode, tail | Nx = 2 | lower Vbe, so more room in the stack |
| R_H | 250 ohm, rppd 4 um wide | hold-mode base drop, below |
| R_E | 160 ohm, rppd 4 um wide | 0.19 V across the tail's emitter resistor |
| rppd width | 4 um | 1.2 mA at the kit's 0.3 mA per um |
| power-down switch | sg13_lv_nmos 10 um / 0.13 um, 4 fingers | 83 mV at 1.2 mA, tt |
| C_FF | MIM 1.75 um, 4.87 fF | equal to C_be of Q_F in hold |

The follower's size is a trade. Its output resistance, 1/gm plus the emitter resistance (28.5 ohm at Nx = 1), sets the hold-node pole with C_H. Its base-emitter capacitance in hold, about 2.4 fF per Nx, is what C_FF must cancel, and a MIM capacitor follows the cap corner while C_be follows the HBT corner. At Nx = 2 the residual at the skew corners stays about 8 dB inside the limit, and the output resistance is 36 ohm at tt, a 44 GHz pole with 101 fF. The hold-node pole at ss_hot is left to the THA's bandwidth budget.

R_H follows from the hold-mode base drop. It must be at least 0.37 V at 125 C. At ff_hot rppd is 10% low (bcs) and 1.7% up with temperature, and the tail current may sit 10% low, so (R_L + R_H) 1.08 mA x 0.915 must reach 0.37 V, which asks for R_L + R_H of at least 374 ohm and R_H of at least 227 ohm. We take 250 ohm. In the cell, the stabilisation branch's hold current also crosses R_L, so the drop at B is 2 I_SEF R_L + I_SEF R_H, 0.64 V at tt in the bench.

C_FF equals C_be of Q_F at the hold operating point. With a sample at the common mode, B sits at 2.41 V and H at 2.19 V in hold, so Q_F has 0.22 V forward bias. The kit's VBIC card (cje 8.418 fF and cbeo 0.8 fF at Nx = 4, scaled by (Nx/4)^0.975, pe 0.92, me 0.12) gives 4.83 fF there. A MIM of 1.75 um by 1.75 um gives 4.87 fF.

## Operating point at tt

From the bench's operating point (benches/sef.sp at tt on the schematic, run through pantas.simulate):

| quantity | value |
|---|---|
| Q_F Vbe in track | 0.850 V |
| base drop in hold | 0.638 V |
| Q_F Vbe in hold | 0.223 V |
| track switch Vce | 0.886 V |
| cascode Vce | 0.517 V |
| tail Vce | 0.525 V |
| power-down switch Vds | 83 mV |

## Hold-mode feedthrough

The bench benches/sef.sp holds one copy of the cell in track and one in hold, drives each input through R_L from the SPA's track level, and prints the hold gain at 4 GHz relative to the track gain at 100 MHz as sef.feedthrough_db. The held nodes would float at DC, so they are held at the track level through 10 Mohm, from a low-pass copy that carries no signal.

A hand calculation gives the feedthrough as |C_be - C_FF| over the total held-node capacitance. Without C_FF it is C_be / (C_H + C_be), -26.8 dB at the hold point, against -27.1 dB simulated. With C_FF on the wrong polarity it is (C_be + C_FF) / (C_H + C_be + C_FF), -21.1 dB, against -21.4 dB simulated. The small difference is the track switch's collector capacitance, which the hand figure leaves out. tests/test_feedforward.py repeats both comparisons within 1 dB.

On the schematic, `signoff sim signoff/tha.toml sef --schematic` gave:

| corner | sef.feedthrough_db |
|---|---|
| tt | -52.5 |
| ss_hot | -45.7 |
| ss_cold | -49.6 |
| ff_hot | -51.0 |
| ff_cold | -49.2 |
| skew_cap_low | -38.6 |
| skew_cap_high | -39.7 |

The limit is -30 dB. The extracted figures are in the sign-off report.
