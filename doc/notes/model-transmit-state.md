# Model transmit loss far above the transistors

## What failed
The model assembly's first wide sweep (`make model-sparams`) gave a transmit
loss of 16.07 dB at 27 GHz, code 4, tt (build/model/sparams/tt/tx_code4.s2p).
The same fixture with the extracted transistor cells, run by hand from that
run's folder (bench::sp_fixture tx at code 4 with tx_en high, 3 points
around 27 GHz), gave 6.71 dB. Its receive state matches that run's model
bench figure (4.003 dB at tt, code 4).

## Cause
Not traced yet. The model bench fits and checks only the receive state, in
which the transmit cells are on and the receive cells off. In the transmit
state the roles swap. Two parts of the model are then used that no figure
checks:

- The hv stack of tx_cell, off, as one shunt element (Coff 58.9 fF, an
  off-state loss of 471 ohm to the body at tt), where the drawn cell has two
  devices with a mid node biased through R3.
- The rx_cell shunt, on, as its Ron alone (3.76 ohm at tt).

## Where it stands
The Touchstone files of the transmit state should not be used until the
model bench also compares the transmit loss. A first step is to swap one
cell type at a time between model and transistors in the transmit deck, as
was done for the receive loss (model-off-loss.md).

## Runs
- `make model-sparams` (all four corners, extracted rx_cell and tx_cell,
  schematic drivers), build/signoff/model-sparams
- The hand deck tx_transistors.sp in /work/scratch/h12/txcheck, a copy of
  that run's tt folder
