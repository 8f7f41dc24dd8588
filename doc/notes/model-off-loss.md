# Model receive loss above the transistors

## What failed
The first model cells gave a 27 GHz receive loss at code 4 of 4.09 dB at tt
against 3.85 dB on the extracted transistor cells (il_error_db 0.235), over
the 0.1 dB design target though inside the 0.3 dB row.

## Cause
We traced it by swapping one cell type at a time between model and
transistors in the receive-state deck:

- The cell bench held the gate, bias and bank pull-up lines with ideal
  sources. In the assembly those lines come from rxdrv and the level
  shifters, shared by two cells, and the bank switches then lose less.
- The RF card puts the off shunt's loss through its gate and substrate to
  ground, which gives the admittance between rf and acg (-Y21) a small
  negative conductance (about -0.5 mS at tt). A shunt with a positive off
  resistance cannot hold it, so the model takes the loss from Y11 with acg
  held and puts it from rf to the body. That leaves Re(Y21) wrong by the
  same 0.5 mS.
- An exact pi of the rx_cell at code 4 (ideal R and C, one of them
  negative) still reads 0.04 dB above the transistors, from the coupling of
  the two rx cells through their shared lines.

## Fix and where it stands
The cell bench now drives each cell from the assembly's own drivers with a
second cell on the same lines. il_error_db fell to 0.153 dB at tt. The
model is still lossier at every corner:

| Corner | Transistors (dB) | Model (dB) | il_error_db |
|---|---|---|---|
| tt | 3.851 | 4.003 | 0.153 |
| ss_hot | 4.260 | 4.510 | 0.249 |
| ss_cold | 4.059 | 4.242 | 0.183 |
| ff_cold | 3.626 | 3.728 | 0.103 |

These come from `signoff sim signoff/zaptrel.toml model --corner CORNER`
(extracted rx_cell and tx_cell, schematic drivers, code 4). The next step
is a gate network in the shunt element (gate-drain and gate-source
capacitance with a gate resistance to the body), which can hold the
positive Re(Y21).
