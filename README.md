# ocalock

ocalock is the LO macro of a SKY130 2.4 GHz transmitter that sleeps between packets. An NMOS cross-coupled LC VCO near 4.9 GHz drives, through a common-source buffer, the PMOS tail of an injection-locked divide-by-2 (ILFD), which gives a differential LO from 2.400 to 2.4835 GHz. Three resistor-loaded CML divide-by-2 stages and a CML-to-CMOS converter bring the LO down to a counter clock at f_VCO/16. The VCO and the ILFD each have a 4-bit MIM bank on one shared band code, so the divider's free-running frequency tracks half the VCO across the band. The macro runs from one supply of 1.62 to 1.98 V over -40 to 85 C and powers down completely when enable is low.

This is the first cut of the whole macro on transistors. It wakes and locks at a forced band code. The counter and band search, the real-number model, the logic's flow, the drawn VCO core and the datasheet are not built yet, and every row that depends on them stands open in `signoff/pending`.

## Block diagram

```
 iref ──> [bias] ──> one current to each block (all off when enable is low)

          vtune ──> [tune_hold] ──> vctl   (vdd/2 while the search counts)
                                      │
 band ─┬─> [vco_core + vco_varactor + coil_1n] ──> [vco_buffer] ──> ILFD injection gate
       │                                                               │
       └─> [ilfd + coil_4n, centre tap at vss] <──────────────────────┘ ──> lo_p / lo_n
                                      │
                 [cml_div2] ─> [cml_div2] ─> [cml_div2] ─> [cml_to_cmos] ──> clk_count
                                                                               │
 enable, rst_n, clk_ref, band_ovr_en, band_ovr, lo_mhz ──> [ocalock_ctrl] <────┘ ──> band, ready
       └─ enable also reaches the analog enables combinationally, never through a register
```

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| iref | in | 100 uA reference current sunk into the macro while enable is high |
| enable | in | high runs the macro, low powers it down and resets the logic |
| clk_ref | in | 32 MHz reference, may run in power-down |
| rst_n | in | asynchronous reset of the logic |
| band_ovr_en, band_ovr_3..0 | in | forced band code, applied to both banks without a clock |
| lo_mhz_11..0 | in | wanted LO frequency in MHz, target of the search |
| vtune | in | fine tune, 0.2 V to vdd - 0.2 V |
| lo_p, lo_n | out | LO, 50 fF each side, AC-coupled by the user |
| clk_count | out | f_VCO/16, CMOS, low when disabled |
| band_3..0 | out | band code in use |
| ready | out | band set (at once with override), low whenever enable is low |

Code 0 switches every bank unit on (lowest frequency) and code 15 switches them all off.

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the PATH. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints at its end.

- `make wake` runs the main job: the whole macro wakes at band 8 at the typical corner, and it prints the VCO frequency, the LO frequency and the lock time.
- `make test` builds everything from source, runs `signoff run signoff/ocalock.toml`, runs the tests of the measurement scripts and prints `signoff/pending`. CI (`.ci/run`) installs what it uses and calls it.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells (bias, vco_core, vco_varactor, coil_1n, vco_buffer, ilfd, coil_4n, cml_div2, cml_to_cmos, tune_hold) |
| spice/ | levels above the leaves: vco, lo_core, divider_chain, the macro top ocalock and the d_cosim view of the logic |
| rtl/ | ocalock_ctrl and its flat-vector wrapper for d_cosim |
| bench/ | ngspice testbenches |
| scripts/ | synthesis, netlist conversion and measurement scripts |
| signoff/ | configuration, the copy of the locked limits and the open items |
| doc/ | design review and design failures |

The logic is synthesised by Yosys onto sky130_fd_sc_hd and written as a transistor netlist by OpenROAD's write_cdl against the kit's cell netlists, so each cell keeps the kit's port order. The wake and supply benches run the logic in Icarus through ngspice's d_cosim, with kit buffer cells at every analog pin. The powerdown bench and the logic part of the supply bench use the transistor netlist.
