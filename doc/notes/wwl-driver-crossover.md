# Crossover in the word-line driver

The row driver (wwl_driver) and its quarter-row copy in the timing generator (wwl_replica) are a
cascoded, cross-coupled level shifter whose up side drives the output pmos directly:

```
            VWW                      VWW              VWW
             |                        |                |
   hold_top-| XMP1 0.7/0.5   up_top--| XMP2 0.5/1     up_top--| XOP 2/0.5
             |                        |                |
           up_top ---------------  hold_top           pull
             |                        |                |
 select_n --| XCP1 2/0.5        VDD--| XCP2 3/0.5     VDD--| XOC 4/0.5
             |                        |                |
           up_mid                  hold_mid           WWL ----- row
             |                        |                |
      VDD --| XCN1 6/0.6        VDD --| XCN2 5/0.6    VDD --| XDC 25/0.6, 4 fingers
             |                        |                |
   select --| XMN1 4/0.13   select_n --| XMN2 4/0.13  select_n --| XDN 12/0.13
             |                        |                |
            VSS                      VSS              VSS
```

Widths and lengths are in um. The select gate, the power-up devices (XPU, XPB, XKP) and the idle
levels are those described in doc/stress.rst. wwl_replica has the same select gate and shifter,
with XOP 0.5 um, XOC 1 um and XDC 5.5 um.

## Cause

One driver with a row's load (16 extracted cells and 6 fF of wire, one 5 ns pulse, tt) drew
2.85 pJ against 0.45 pJ for the row's own 41.7 fF charged to 3.3 V. By the charge through each
device from VWW:

| Device | Rise (fC) | Fall (fC) | What it is |
|---|---|---|---|
| XOP | 352 | 108 | the word line, 61.6 fF of the driver's own drains on it, and the fight with XDC at the fall |
| XGR | 85 | 69 | the fight with the gate_up leg until hold_top has risen, then gate_up and gate_mid |
| XMP1 | 47 | 61 | the fight with the up leg, then up_top and up_mid |
| XMP2 | 90 | 11 | hold_top and hold_mid |
| XPU | 11 | 9 | power-up device |

The output devices' own drains (mostly the 40 um XDC) were 60 % of the word line's charge. The
gate_up leg duplicated the up side of the shifter, with a fight at the rise and a node (gate_mid)
charged to VWW at every fall. At the fall gate_up rose only as fast as the 2 um XGR, gated by
hold_top at VDD plus a threshold, could raise it, and XOP conducted into XDC meanwhile.

## Fix

- XOP's gate is up_top, and the gate_up leg (XGR, XGF, XGC, XGN) is gone. up_top already falls
  to a threshold above VSS during a write and sits at VWW in idle, and XPU holds it there while
  VDD is off.
- XMP1 is 0.7 um, so the up leg still wins at sf with the narrower cascodes.
- The nmos cascodes are 6 and 5 um instead of 10 um, and XCP1 and XCP2 are 2 and 3 um, because
  up_mid and hold_mid are charged to VWW in every write.
- XDC is 25 um in four fingers and XOC 4 um in two, XOP 2 um. The smaller pull-down keeps the fall
  within the old one's, and the rise at slow is faster than before.
- In wwl_replica XDC is 5.5 um, under a quarter of the row's, so the replica word line still falls
  after a row's at every corner.

Every thick-oxide device keeps the rated length of doc/stress.rst (0.6 um nmos, 0.5 um pmos).

## Energy a pulse

Single-driver testbench (outside CI), same load and pulse as above, energy from VWW and VDD less
idle. Rise is EN to half of VWW, fall EN to 0.5 V.

| Block | Corner | Before (pJ) | After (pJ) | Rise before, after (ns) | Fall before, after (ns) |
|---|---|---|---|---|---|
| wwl_driver | tt | 2.85 | 1.93 | 1.89, 1.76 | 0.44, 0.42 |
| wwl_driver | slow | 2.13 | 1.51 | 2.44, 2.30 | 0.80, 0.75 |
| wwl_driver | sf | 3.81 | 2.27 | 2.37, 1.80 | 0.87, 0.86 |
| wwl_replica | tt | 1.48 | 0.96 | 2.17, 2.02 | 0.49, 0.52 |
| wwl_replica | slow | 1.14 | 0.72 | 2.95, 2.73 | 0.87, 0.82 |
| wwl_replica | sf | 2.13 | 1.35 | 2.55, 2.11 | 0.94, 0.91 |

The row driver's charge from VWW at tt is now 397 fC through XOP (134 of it at the fall), 70
through XMP1, 70 through XMP2 and 22 through XPU.

Power bench at tt (benches/power.sp, schematic with extracted column 0):

| Figure | Before (run power_base) | After (run power_new) |
|---|---|---|
| word-line drivers (pJ) | 2.82 | 1.90 |
| timing generator with replicas (pJ) | 3.32 | 2.88 |
| row refresh (pJ) | 9.57 | 8.20 |
| idle (uW) | 0.141 | 0.134 |
| retention power (uW) | 3.97 | 3.42 |

The drivers and the replica together save 1.37 pJ a row in the macro against 1.44 pJ in the
single-driver testbench. The word line at fast now rises 12.5 mV above VWW in the stress bench,
against 3.5 mV before, within the 20 mV row.

## Rows

Runs under build/runs, before from the parent commit and after from this one.

| Row | Corner | Before | After |
|---|---|---|---|
| refresh_cycle (ns) | slow | 16.74 | 16.64 |
| refresh_cycle (ns) | tt, fast, sf, fs | 10.47, 8.11, 13.18, 13.96 | 10.39, 8.02, 12.74, 13.90 |
| write_release (ns) | fast | 1.14 | 1.21 |
| write_release (ns) | tt, slow, sf, fs | 1.63, 2.95, 1.98, 2.27 | 1.68, 2.93, 2.03, 2.39 |
| sense_timing (ns) | slow | 3.72 | 3.72 |
| read_access (ns) | slow | 5.52 | 5.52 |
| stress_thick_vgs, stress_thick_vgd (V) | fast, sf | 2.43, 2.53 | 2.40, 2.52 |
| stress_thin (V) | fast, sf | 1.50, 1.26 | 1.48, 1.27 |
| wwl_overshoot (mV) | fast, sf | 3.5, 0 | 12.5, 0 |
| powerup_wwl (V) | tt, slow, fast, sf, fs | 0.207, 0.233, 0.163, 0.240, 0.152 | 0.195, 0.219, 0.151, 0.226, 0.144 |

The driver testbench (benches/wwl_driver_tb.sp, runs wtb_base and wtb_new) gives:

| Corner | EN to WWL up (ns) | EN to WWL at 0.5 V (ns) | Rise, 10 to 90 % (ns) | WWL high (V) | Unselected (mV) | Idle from VWW, VDD (nA) |
|---|---|---|---|---|---|---|
| tt | 1.89, 1.76 | 0.45, 0.43 | 1.49, 1.62 | 3.291, 3.286 | 0.14, 2.65 | 0.32 and 0.79, 0.21 and 0.79 |
| slow | 2.44, 2.30 | 0.81, 0.75 | 1.78, 2.02 | 2.991, 2.987 | 0.88, 5.58 | 0.12 and 0.10, 0.09 and 0.09 |
| fast | 1.80, 1.58 | 0.32, 0.31 | 1.42, 1.49 | 3.591, 3.586 | 0.12, 0.34 | 13.0 and 15.0, 7.6 and 15.0 |
| sf | 2.37, 1.80 | 0.89, 0.86 | 1.05, 1.19 | 3.587, 3.580 | 0.11, 0.13 | 0.15 and 0.28, 0.11 and 0.28 |
| fs | 3.05, 2.55 | 0.57, 0.56 | 2.03, 2.22 | 2.992, 2.988 | 0.66, 3.62 | 5.1 and 1.6, 3.0 and 1.6 |

Each cell gives before, then after. The unselected figure is taken from 3 ns after the end of a
20 ns write, and what rose is the tail of that write's fall. At slow XOP still conducts a few
microamperes into the held-low word line for about 2 ns while XMP1 raises up_top, and an EN pulse
without SEL 15 ns later moves the word line by 0.1 mV in the single-driver testbench. The rise is
slower from 10 to 90 % because XOP is narrower, but it starts earlier, so EN to WWL up is shorter at
every corner. The written levels do not change. A written 1 is 1.106 V at tt and 1.200 V at fast in
the single-driver testbench (1.108 and 1.202 V before), and 1.194 V at fast in the stress bench.

## Attempts

Row driver, single-driver testbench, energy at tt, slow and sf, and EN to WWL up at slow.

| Attempt | Energy (pJ) | Rise at slow (ns) | Outcome |
|---|---|---|---|
| as drawn | 2.85, 2.13, 3.81 | 2.44 | |
| XDC in 4 fingers, XOC in 2 | 2.76, 2.06, 3.73 | 2.28 | kept |
| and XDC 25 um at 0.45 um | 2.61, 1.96, 3.62 | 2.04 | below the rated length |
| and XOP 2 um, XOC 4 um | 2.38, 1.73, 3.35 | 2.44 | kept |
| nmos cascodes 5 um at 0.45 um | 2.58, 1.96, 3.48 | 2.26 | below the rated length |
| gate_up leg narrowed (XGC 4 um, XGF and XGN 2 um) | 2.67, 2.00, 3.60 | 2.37 | small |
| XOP on up_top, XMP1 2 um | 2.58, 2.00, none | 2.29 | the shifter does not flip at sf |
| XOP on up_top, XMP1 1 um, smaller output | 2.10, 1.64, 2.65 | 2.20 | up_top stalls at VDD plus a threshold at the fall |
| XOP on up_top, hold side's cascode gated by select | 1.66, 1.23, 2.23 | 2.27 | hold_top idles at 0.2 V, over 3.3 V on XMP1 at 3.6 V |
| XOP on up_top, cascodes 5 um at 0.45 um | 1.85, 1.46, 2.25 | 2.25 | below the rated length |
| and a 9 to 17 fF MIM from select_n to up_top | 1.74, 1.25, 2.30 | 2.43 | 0.1 pJ for a slower rise and a MIM |
| cascodes 5 um at 0.6 um | 1.88, 1.48, 2.40 | 2.48 | rise at sf 4.9 ns |
| cascodes 6 um, XDC 30 um | 1.95, 1.52, 2.63 | 2.53 | slower than before at slow |
| XMP1 0.7 um, XCN1 6 um, XCN2 5 um, XDC 25 um (built) | 1.93, 1.51, 2.27 | 2.30 | built |
| the same, XCN1 8 um, XCP1 3 um | 2.01, 1.57, 2.35 | 2.19 | more charge in up_mid |
| the same, XMP1 0.6 um | 1.96, 1.53, 2.26 | 2.27 | longer fight at the fall |

The replica with XDC 6.25 um, a quarter of the row's, fell 4 ps (slow) and 22 ps (sf) before the
row, so it has 5.5 um.

## Open

The fall still costs 134 fC through XOP at tt, because XMP1 must stay weak for the up leg to win at
sf and so raises up_top slowly. It stalls near VDD plus a threshold while up_mid charges through
XCP1.
