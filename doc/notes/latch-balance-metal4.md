# Latch balance after the short periphery lines

With Q's riser and WB on Metal4 and the enable buffer and reset devices moved (note on Q's route to
the write driver), the extraction of gc_column no longer gives the two halves of the sense
amplifier equal loads. The p side, whose input is RBL, is the heavier on every line:

| Net pair | Earlier layout (fF) | Present layout (fF) |
|---|---|---|
| drain_p, drain_n | 16.09, 16.01 | 11.06, 10.11 |
| out_p, out_n | 15.61, 15.82 | 15.68, 15.09 |
| source_p, source_n | 6.13, 6.42 | 6.07, 5.13 |
| Q into drain_p, ZERO into drain_n | 5.06, 5.02 | 2.30, 2.25 |

## Effect

The column now decides a read as if its latch had a systematic offset of 20 mV or more towards a
stored 1. The model's trip reads at tt and 85 C (model bench, `make model-temperature`, run in the
working tree of the layout change) read SN 0.200 V as a 1 with RBL 21.3 mV above VREF at the sense
instant, where the latch's own offset is -1 mV. The model then stops with "the read at SN 0.200 V
decided 1, but its bitline is +22.3 mV from the latch's trip point", so the temperature and refresh
tables of the model were not made again. The same read on the earlier layout (run model_tt85, tree
of the commit before the layout change) gave RBL 34.3 mV above VREF and decided 0, as the model
expects. Every other corner and temperature of the sweep passed the check. The nominal margin of a
0 at fast fell by 22.6 mV with the layout change, and that of a 1 rose at every corner. At fast and
85 C the transistors now hold a 1 for 31.6 ms against the model's 27.6 ms (-12.6 %, clean-clone run
of e1b2120), where the earlier layout gave 26.6 ms (+3.9 %): the read at 29.0 ms, with SN at 0.252 V
below the model's trip level of 0.291 V, still decided 1.

## Open

Not mended. The drain, latch-node and source lines of the p side must be brought within a few
tenths of a fF of the n side's, by placing the p side's extra wire on the n side as well, and the
model sweep run again. The item stands in signoff/pending.
