# Output power fell below 8 dBm at the slow corners on the extracted core

With swcore simulated as its C-only extraction, pa gives 7.51 dBm at slow_hot and 7.22 dBm at
slow_cold, against 8.06 dBm and 8.42 dBm on the schematic with its wire-load estimates. At tt the
loss is 0.22 dB (10.39 dBm) and at fast_hot there is none (11.32 dBm). The cm peak still holds
the window at every corner (4.54 GHz worst, slow_hot).

The drawn devices cost nothing. The slow_hot deck rerun with every wiring capacitor removed gives
8.14 dBm. Removing one group at a time from the extraction at slow_hot gives:

| Removed | Extracted | pout, dBm | Gain, dB |
|---|---|---|---|
| every wiring capacitor | | 8.14 | 0.63 |
| all on VBP and gp (both sides) | | 8.12 | 0.61 |
| VBP to VSS | 43 fF | 7.79 | 0.28 |
| gp to VDD and VSS | 26 fF | 7.78 | 0.27 |
| DP to VBP | 11 fF | 7.73 | 0.21 |
| all on DP and shp | | 7.66 | 0.15 |

The gate path therefore carries the loss. The slow corners are short of gate drive, so each
femtofarad on the driver output or the switch gate costs output power there. The schematic
estimated 15 fF on gp and 10 fF on VBP. By the extraction's own area, perimeter and sidewall
coefficients, most of what was extracted comes with any compact finger layout:

- VBP to VSS is about half the coupling MIM's bottom plate to substrate (the schematic puts VBP
  on the bottom plate) and half the fringe from the switch gates to the source contacts.
- gp to the supplies is mostly the sidewall coupling between drain and source strips inside the
  drivers, at the 0.48 um gate pitch.
- DP to VBP is the fringe from the switch gates to the drain contacts.

Wider finger pitch lowers the sidewall terms but adds about as much junction capacitance, so it
was not taken.

Fix: none in the layout. The margin came from the drive instead. With the predrv resized for
equal edges and the last drivers' 115 um hvt pull-ups (see the note on the predrv footers), pa
on the extracted core gives 9.09 dBm at slow_cold and 8.53 dBm at slow_hot (`signoff sim`, the
netlists as committed with the splitter pair removed). At slow_hot the schematic gave 9.01 dBm
before that pair was removed (`signoff sim --schematic`), so the extraction still takes about
0.5 dB there.
