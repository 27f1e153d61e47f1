# HILGEM

HILGEM is a 16 by 16 two-transistor gain-cell eDRAM macro on IHP SG13G2, used as scratch storage
beside a neural-network accelerator. Each bit is charge on a storage node (SN) read through the gate
of a second transistor. Retention power is the main figure, so the cell spends write-rail swing and
storage capacitance to keep leakage low, and the periphery draws no static current.

## Design

The cell differs from the usual 2T gain cell, which uses core devices, a logic-level write word line
and no added capacitor, in three ways:

| Change | Device | Reason |
|---|---|---|
| Thick-oxide write device | MW, sg13_hv_nmos, W 0.3 um, L 1.0 um | the process specification gives it 300 times less off current per um than sg13_lv_nmos; 0.43 pA from a held 1 at the fast corner and 85 C (cell bench), and no gate current |
| Boosted write word line | WWL swings VSS to VWW (3.0 to 3.6 V) | passes a full VDD level through the thick-oxide device |
| Thick-oxide PMOS read device | MR, sg13_hv_pmos, W 1.0 um, L 0.5 um | no gate current from SN, and a 0.65 V threshold that lets a 1 droop before MR conducts |
| MIM storage | CS, cap_cmim 2.6 by 2.6 um, 10.5 fF | holds SN against word-line and read coupling, above the cell |

```
 CLK CE WE A[3:0] D[15:0]  REFCLK SLEEP RST_N        Q[15:0] READY
        |                        |                     ^
   +----v------------------------v------------+        |
   | control logic (rtl/, SystemVerilog)      |--------+
   | access, refresh sequencer, row decoder   |
   +--+-----------+-------------+-------------+
      | GO RD WR  | ROW[15:0]   | DC[15:0]      QC[15:0], DONE
   +--v-------+ +-v-----------+ |    +----------------------+
   | timing   | | 16 WWL and  | +--> | 16 columns (gc_column)|
   | gen.     | | 16 RWL      +----> | 16 cells, RBL, WBL,   |
   | replica  | | drivers     |      | predischarge, sense   |
   | RBL, WWL | +-------------+      | amplifier, write      |
   +----+-----+                      | driver, VREF decap    |
        | PRE RWL_EN SAE WWL_EN WEN  +-----------^----------+
        +----------------------------------------+      VREF
```

Every operation is one self-timed cycle. The control logic raises GO with the row select and data,
and the timing generator (spice/timing_gen.spice) releases the bitline predischarge and raises the
selected read word line. A replica read device on a copy of the read bitline (RBL) load fires the
sense amplifiers, whose NOR latches hold the stored bit. For a write or a refresh the write drivers
then drive the write bitlines (WBL), the word line pulses, and WEN is held until a replica word line
has fallen below the write device's threshold. DONE clears GO. A refresh writes back the sensed data.

A stored 0 turns MR on and raises RBL above VREF (0.3 V); a stored 1 leaves RBL low. The 1 is the
level that decays, towards WBL at VSS, and sets retention.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | access clock, 50 MHz |
| REFCLK | in | refresh clock, 400 kHz, one row at each rising edge |
| SLEEP | in | retention mode |
| RST_N | in | asynchronous reset, active low |
| CE, WE | in | access enable and write enable, sampled at the CLK rise |
| A[3:0], D[15:0] | in | row address and write data |
| Q[15:0] | out | read data, valid before the next CLK rise |
| READY | out | an access sampled at a CLK rise is performed only if READY is high at that edge |
| VREF | in | sense reference, 0.3 V through the bench's source impedance |
| VDD, VWW, VSS | supply | 1.08 to 1.32 V core, 3.0 to 3.6 V write rail, ground |

An awake refresh holds READY low at exactly one CLK edge, one cycle after the REFCLK tick reached
the CLK domain. In SLEEP, READY stays low once the CLK domain has seen the asleep mode, and the host
may stop CLK only after READY was low at two consecutive CLK edges. CLK must run again before SLEEP
falls.

## Results

All figures come from the schematic netlists (no layout is drawn yet), in the sign-off run that CI
makes, `signoff run signoff/hilgem.toml`, with fixed mismatch seeds. None comes from the model,
which is not built yet. The verdict of that run is SIGNOFF OPEN: every miss is on signoff/pending.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Checkerboard and inverse, typical | 512 bits | 512 | tt | met |
| Checkerboard and inverse, every corner | 512 bits | 512 at tt, sf, fast; no value at slow and fs | all five | open: ngspice stops with 'timestep too small' |
| Read access, RWL rise to valid Q | at most 8 ns | 4.64 ns | slow | met on the schematic; the extracted column is not built |
| Retention, worst of 30 samples | at least 50 us | 11.5 ms or more in 18 samples; 12 samples stopped | fast | open: ngspice convergence |
| Read margin 40 us after a write, worst of 30 | at least 80 mV | at least 170 mV in 108 samples; 42 stopped | all five | open: ngspice convergence |
| Retention plus refresh power | at most 4 uW | 3.74 uW (9.1 pJ a row, 0.11 uW idle) | tt | met |
| Model against transistor retention | within 20 % | not built | tt, fast | open |
| Retention, typical at 85 C (stretch) | at least 1 ms | run stopped | tt | stretch, gates nothing |
| Logic testbench failures, checks, unknown outputs | 0, at least 1000, 0 | 0, 32337, 0 | Icarus | met |
| OpenROAD flow of the logic | no violation, no negative slack | not built | | open |

The project's own rows:

| Row | Limit | Result | Status |
|---|---|---|---|
| Held-1 leakage of the cell | at most 10 pA | 434 fA at fast, 0.022 fA at slow | met |
| WBL release after WWL below 0.5 V | above 0 ns | 0.83 to 2.5 ns | met at four corners, fs stopped |
| RWL_EN to SAE through the replica | at most 5 ns | 1.1 to 3.8 ns | met at four corners, fs stopped |
| Refresh cycle, GO to DONE | at most 18 ns | 8.5 to 16.6 ns | met at four corners, fs stopped |
| RWL droop with 16 read currents | at most 100 mV | 7.8 to 19.6 mV | met at four corners, fs stopped |

The margin figures are lower bounds: no VREF step tried, up to 200 mV, made the read fail in most
samples. No figure that was measured lies outside its limit; every miss is a run that ngspice
aborted, and doc/notes holds what was tried. The sense amplifier, write driver and RWL driver testbenches (benches/*_tb.sp) are run by
hand; their figures are in doc/notes.

A clean-clone run of `.ci/run` took 44 minutes on 8 cores (330 minutes of CPU time). Per bench,
from scripts/bench_times.py on that run:

| Bench | Runs | Longest run (s) | Total (s) |
|---|---|---|---|
| function | 5 | 1788 | 7555 |
| margin | 150 | 98 | 8687 |
| retention | 31 | 184 | 3384 |
| power | 1 | 162 | 162 |
| access | 5 | 41 | 140 |
| cell | 5 | 0 | 1 |
| logic | 1 | 1 | 1 |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file; gc_column, hilgem_core and hilgem are typed out by scripts/gen_netlists.py |
| rtl/ | control logic |
| synth/ | Yosys mapping of the logic to the kit's standard cells |
| benches/ | ngspice decks, the function bench's host and its d_cosim wiring |
| scripts/ | netlist generator, trip-point and retention measurements |
| tests/ | unit tests of the measurements, the logic testbench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, cell sizing, notes on design failures |

## Use

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Icarus
Verilog and Yosys. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on signoff/pending.

    make sim     # checkerboard and inverse on the whole macro, typical corner
    make test    # unit tests, then signoff run on each configuration in signoff/

CI runs `.ci/run`, which installs what is missing and runs `make test`.
