# Trim decoder logic

The trim decoder (`alfbiasref_trim_dec`) turns the two bank pins into the thermometer keys of the DTMOS bank, buffers the six magnitude pins onto the magb lines and gives the power-down pin in both senses (pdx, pdxb). The decoder has one supply (vdd). The magb lines drive the R1A and R1B switches directly and reach the R2 switches through six buffers in the quiet rail leaf (`alfbiasref_quietrail`), which run from vddq and give magq. The decoder's RTL is `rtl/alfbiasref_trim_dec.sv`. The circuit benches simulate `netlist/alfbiasref_trim_dec.spice`, which holds the same logic as sky130_fd_sc_hd cells together with the weak pin pulls.

## Ports

| Port | Direction | Description |
|---|---|---|
| bank[1:0] | input | slope code, open reads 1 |
| mag[5:0] | input | magnitude code, open reads 41 |
| pd | input | power-down, asserted high, open reads 0 |
| key[2:0] | output | keying switch gates of the core |
| magb[5:0] | output | R1A and R1B switch gates, and the inputs of the quiet rail's R2 buffers |
| pdx, pdxb | output | pd and its complement, for the analog blocks |

## Truth table

The bank code is the number of keys that are on. Each key switches in one keyed unit of two thirds of a full unit, so the bank ratio is K = 8 + 2 bank / 3.

| bank[1:0] | key[2:0] | K |
|---|---|---|
| 0 | 000 | 8 |
| 1 | 001 | 8.67 |
| 2 | 011 | 9.33 |
| 3 | 111 | 10 |

magb follows mag bit for bit for every one of the 64 codes, and so does magq behind the quiet rail. pdx equals pd and pdxb is its complement.

With every pin open, the pulls set bank 1, mag 41 (101001) and pd 0, so the decoder gives key 001, K = 8, the nominal magnitude and a running reference. In the RTL the pulls are `rtl/alfbiasref_trim_pulls.sv`, which uses Verilog pullup and pulldown primitives and is for simulation only. Its parameters OPEN_BANK, OPEN_MAG and OPEN_PD default to the open-pin code.

## Logic bench

`tb/alfbiasref_trim_dec_tb.sv` applies all 4 x 64 codes at both pd levels and compares key, magb, pdx and pdxb with a reference model that derives the key pattern from K rather than from the RTL's gates. It prints `failures = N`, the number of failed comparisons, and counts a wrong number of comparisons as a failure too.

`tb/alfbiasref_trim_dec_reset_tb.sv` checks that no output is x or z once the inputs have settled. It covers two cases:

- a decoder whose pins start unknown and are then driven through all 512 combinations of bank, mag and pd
- a decoder on the pull model with every pin open from time zero, and then with each pin open in turn while the others are driven against the levels that their pulls gave

The pull model is instantiated with its own defaults, and the testbench holds no open code of its own, so a wrong default in `rtl/alfbiasref_trim_pulls.sv` shows in the figures. It prints `unknown_outputs = N` (unknown output bits, summed over every check) and the open state read back from the outputs as `open_bank_code`, `open_mag_code` and `open_pd_level`. A code that is unknown, a pdx that is not the complement of pdxb, or a single open pin that does not keep its level is printed as -1.

`bench/logic.py` compiles and runs both benches in Icarus (`iverilog -g2012`, then `vvp`) inside `$SIGNOFF_DIR` and passes their figures on. It exits non-zero when a compile or run fails or a figure line is missing or repeated. Signoff runs it as the bench `logic` with no corners.

| Row | Figure | Limit |
|---|---|---|
| logic_bench | logic.failures | 0 |
| logic_reset | logic.unknown_outputs | 0 |
| logic_open_bank | logic.open_bank_code | 1 |
| logic_open_mag | logic.open_mag_code | 41 |
| logic_open_pd | logic.open_pd_level | 0 |

Two planted faults belong to these rows. `swapped_bank_keys` swaps key[1] and key[2] in the RTL and must fail logic_bench (128 failures, 64 at each pd level). `wrong_open_mag_pull` gives the pull model an open magnitude of 43 and must fail logic_open_mag. Both patches carry context lines, so they must be renewed after an edit near the lines they change.

Results of `signoff sim signoff/alfbiasref.toml logic --corner tt --samples 0` at commit 976d170: failures 0, unknown_outputs 0, open_bank_code 1, open_mag_code 41, open_pd_level 0, every row met.

## Transistor-level bench

`bench/trim_dec.sp` simulates the decoder cell with its pins driven through 1 kohm, and the quiet rail leaf behind its magb outputs with the rail's charging switch closed (vddq at vdd). Over the four bank codes and fourteen magnitude codes (walking ones and zeros), with pd alternating, it counts every key, magb, magq, pdx and pdxb output more than 10 % of vdd off its expected rail. A second decoder with every pin open gives the open bank code, magnitude code and pd level (-1 where pdx and pdxb agree).

| Row | Figure | Limit |
|---|---|---|
| trim_dec_errors | trim_dec.dec_errors | 0 |
| trim_dec_open_bank | trim_dec.open_bank_code | 1 |
| trim_dec_open_mag | trim_dec.open_mag_code | 41 |
| trim_dec_open_pd | trim_dec.open_pd_level | 0 |

Results of `signoff sim signoff/alfbiasref.toml trim_dec --corner tt --samples 0` at commit 976d170: dec_errors 0, open codes 1 and 41, open pd level 0, every row met. The same run with pdxb built from a buffer instead of an inverter gave 56 errors and an open pd level of -1.

## Equivalence with the cells

`tb/trim_dec_equiv.py` proves two netlists equal to the RTL with a Yosys miter and `sat -verify -prove-asserts`, using the PDK's functional cell models:

- `netlist/alfbiasref_trim_dec.spice`, the cell netlist that the circuit benches simulate, written first as structural Verilog (`build/equiv/alfbiasref_trim_dec.v`)
- the routed netlist from the flow (`build/flow/results/sky130hd/alfbiasref_trim_dec/base/6_final.v`, written by `make flow`)

The routed netlist has other cells than the simulated one (port buffers, clkdlybuf4s15_1, buf_6), so the circuit benches keep the hand netlist and its pin pulls, and the two proofs together make the netlist that the flow timed do what the benches simulate. A missing routed netlist fails the script, so the flow must run before `make equiv`.

Pin order comes from each cell's subckt line in the PDK's SPICE library, and pin direction from its Verilog model. Power pins must sit on vdd (VPWR, VPB) and on vss (VGND, VNB), so a cell on vddq or any other rail stops the script. Only the pull transistors (xpull_*) are skipped, and any other line, a net with two drivers or a port that reaches no cell stops the script. The miter must contain no unflattened cell, and anything but a successful proof fails.

At commit 680bf81, `make equiv` after `make flow` proved both netlists (11 logic cells in the SPICE netlist, 25 in the routed one).

## Running

| Command | What it runs |
|---|---|
| `signoff sim signoff/alfbiasref.toml logic --corner tt --samples 0 --out build/signoff/sim_logic` | Logic bench and reset test, judged against their rows |
| `signoff sim signoff/alfbiasref.toml trim_dec --corner tt --samples 0 --out build/signoff/sim_trim_dec` | Transistor-level truth table and open-pin readback |
| `make flow`, then `make equiv` | SPICE and routed netlists against the RTL, also part of `make test` |
| `python3 -m pytest -q tests/test_logic.py tests/test_trim_dec_equiv.py` | Tests of the bench script and of the netlist reader, including wrong netlists that the proof must reject |

The logic needs Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with read_slang built in, and the sky130_fd_sc_hd SPICE and Verilog libraries under `$PDK_ROOT`. Yosys runs with `TMPDIR=/tmp`.

## Design notes

A buffer on the quiet rail inside the decoder cell gave the flow a second supply that the stock flow cannot route, and the equivalence script mapped vdd and vddq both to logic 1, so a buffer on the wrong rail passed. The R2 buffers were moved into the quiet rail leaf, and vddq was removed from the decoder's supplies, so such a cell now fails the proof.

The reset testbench passed its own open codes into the pull model as parameters, so a wrong default in the model still read 41. The testbench now instantiates the model with its defaults and reads the open code from the outputs.
