# Supply current under signal

The locked supply row (`idd` bench) measures the channel at rest. Every class-AB stage draws more when the 1 Vpp, 1 kHz input is applied, so the `thd` bench also prints the supply current averaged over its last two periods (1 to 3 ms), and the project row supply_current_signal holds it to the specification's 20 uA at tt.

## Idle outputs

The V-I conveyor used to be the dual-output cell of the biquad, with its ZP and ZN returned to vcm. Its X current feeds the filter through R0, so those outputs did no work, but each carried a class-AB copy of the X current, and the ZN path two of them in series. Under signal they drew the full-swing current from the supply and returned it to vcm.

The V-I conveyor is now its own cell, `ccii_vi` (`circuits/ccii_vi.spice`), the conveyor without its Z copies and mirrors. Its input pairs, folding stage, class-AB control, X devices and compensation are those of `ccii`, so the two cells track alike and the channel loop sees the same X port. The specification asks for dual-output cells in the biquad only, so its two conveyors keep both outputs, and the first conveyor's ZN and the second conveyor's ZP still return to vcm.

From `signoff sim signoff/kowsef.toml thd idd --corner tt --samples 0`, both conveyors extracted:

| Design | At rest (uA) | Under signal (uA) |
|---|---|---|
| V-I conveyor as `ccii` (commit e13d1a6) | 15.82 | 19.30 |
| V-I conveyor as `ccii_vi` (commit 9adcfae) | 15.10 | 17.58 |

The idle outputs cost 0.72 uA at rest and 1.72 uA at full swing. On the 30 fixed mismatch samples of the `thd` bench at tt the supply current under signal spread from 16.52 to 18.47 uA (sigma 0.42 uA) on commit 9adcfae, extracted. With the old V-I conveyor the schematic gave 18.79 to 20.13 uA on the samples of `--seed 201` (commit e13d1a6), so some parts would have exceeded the budget at full swing.

Outside the specification's corners, the same row at ff_cold (1.89 V, 0 C) read 20.35 uA on commit 1d80fff with the old V-I conveyor. The specification sets the budget at 1.8 V, 27 C and typical only, so that figure gates nothing.
