# Trim decoder logic

The trim decoder (`alfbiasref_trim_dec`) turns the two bank pins into the thermometer keys of the DTMOS bank and buffers the six magnitude pins twice, once for the R1 chain switches (magb) and once from the quiet rail (vddq, a supply port of the cell that `alfbiasref_quietrail` feeds) for the R2 chain switches (magq). Its RTL is `rtl/alfbiasref_trim_dec.sv`. The circuit benches simulate `netlist/alfbiasref_trim_dec.spice`, which holds the same logic as sky130_fd_sc_hd cells together with the weak pin pulls.

## Truth table

The bank code is the number of keys that are on, so the bank ratio is K = 7 + bank.

| bank[1:0] | key[2:0] | K |
|---|---|---|
| 0 | 000 | 7 |
| 1 | 001 | 8 |
| 2 | 011 | 9 |
| 3 | 111 | 10 |

Both magnitude outputs follow the code bit for bit (magb = magq = mag) for every one of the 64 codes.

With every pin open, the pulls set bank 1 and mag 41 (101001), so the decoder gives key 001, K = 8 and the nominal magnitude. In the RTL the pulls are `rtl/alfbiasref_trim_pulls.sv`, which uses Verilog pullup and pulldown primitives and is for simulation only.

## Logic bench

`tb/alfbiasref_trim_dec_tb.sv` applies all 4 x 64 codes and compares key, magb and magq with a reference model that derives the key pattern from K rather than from the RTL's gates. It prints `failures = N`, the number of failed comparisons, and counts a wrong number of comparisons as a failure too.

`tb/alfbiasref_trim_dec_reset_tb.sv` checks that no output is x or z once the inputs have settled. It covers two cases:

- a decoder whose pins start unknown and are then driven through all 256 codes
- a decoder on the pull model with every pin open from time zero, and then with each pin open in turn while the others are driven against their pulls

It prints `unknown_outputs = N` (unknown output bits, summed over every check) and the open code read back as `open_bank_code` and `open_mag_code`. A code that is unknown, or a single open pin that does not read its pull level, is printed as -1.

`bench/logic.py` compiles and runs both benches in Icarus (`iverilog -g2012`, then `vvp`) inside `$SIGNOFF_DIR` and passes their figures on. It exits non-zero when a compile or run fails or a figure line is missing or repeated. Signoff runs it as the bench `logic` with no corners.

| Row | Figure | Limit |
|---|---|---|
| logic_bench | logic.failures | 0 |
| logic_reset | logic.unknown_outputs | 0 |
| logic_open_bank | logic.open_bank_code | 1 |
| logic_open_mag | logic.open_mag_code | 41 |

The planted fault `swapped_bank_keys` (`tests/faults/swapped_bank_keys.patch`) swaps key[1] and key[2] in the RTL, and must fail logic_bench with 64 failures. The patch carries context lines of the RTL, so it must be renewed after an edit near the key assignments.

## Equivalence with the SPICE cells

`tb/trim_dec_equiv.py` reads the logic cells of `netlist/alfbiasref_trim_dec.spice`, writes them as a structural Verilog netlist (`build/equiv/alfbiasref_trim_dec.v`) and has Yosys prove it equivalent to the RTL with a miter and `sat -verify -prove-asserts`, using the PDK's functional cell models.

Pin order comes from each cell's subckt line in the PDK's SPICE library, and pin direction from its Verilog model. Power pins must sit on vdd or vddq (VPWR, VPB) and on vss (VGND, VNB). Only the pull transistors (xpull_*) are skipped, and any other line, a net with two drivers or a port that reaches no cell stops the script. The miter must contain no unflattened cell, and anything but a successful proof fails.

## Running

| Command | What it runs |
|---|---|
| `signoff sim signoff/alfbiasref.toml logic --corner tt --samples 0 --out build/signoff/sim_logic` | Logic bench and reset test, judged against their rows |
| `make equiv` | SPICE to RTL equivalence, also a prerequisite of `make test` |
| `python3 -m pytest -q tests/test_logic.py tests/test_trim_dec_equiv.py` | Tests of the bench script and of the netlist reader, including wrong netlists that the proof must reject |

The logic needs Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with read_slang built in, and the sky130_fd_sc_hd SPICE and Verilog libraries under `$PDK_ROOT`. Yosys runs with `TMPDIR=/tmp`.
