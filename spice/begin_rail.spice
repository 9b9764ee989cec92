* begin_rail: the top level of the begin-rail LDO macro (hand-written SPICE).
* A trimmed 1.2 V PMOS-pass LDO: 2.7 to 3.6 V in, 10 uA to 5 mA out, 600 pF on-chip.
* The leaves are xschem schematics, netlisted by make into build/spice/CELL.spice; a bench
* deck includes this file, and signoff supplies the leaves' netlists.
*
* Loop sign (design review R1): the pass device inverts (GATE up, VOUT down), and ea has GATE
* rising with INP, so the divider's FB goes to INP and the soft-start SS to INN.
*
* begin_rail ports: VIN VSS VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT
.subckt begin_rail VIN VSS VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT
Xcore VIN VSS VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT FB FB GATE GATE begin_rail_core
.ends begin_rail

* The macro with its two loop-break points brought out, for the stability bench alone:
* FB (tap mux output) and FBA (ea input INP); GATE (pass gate) and GATEA (ea output).
* begin_rail joins each pair, so there is one netlist of the macro for every bench.
.subckt begin_rail_core VIN VSS VDDC EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VOUT FB FBA GATE GATEA

* 1.2 V control pins to VIN level; every output low/high-defined when VDDC is absent.
Xls_en VIN VDDC VSS EN   ENH ENBH ls
Xls_t4 VIN VDDC VSS TRIM4 D4 DB4 ls
Xls_t3 VIN VDDC VSS TRIM3 D3 DB3 ls
Xls_t2 VIN VDDC VSS TRIM2 D2 DB2 ls
Xls_t1 VIN VDDC VSS TRIM1 D1 DB1 ls
Xls_t0 VIN VDDC VSS TRIM0 D0 DB0 ls

* Bias currents and the RUN gate of the start-up sequence (design review R5).
Xbias VIN VSS ENH ENBH ISNK ISRC RUN RUNB PRE PREB bias

* Reference path: VREF through the soft-start RC, counted from RUN.
Xss VIN VSS VREF SS RUN RUNB softstart

* Error amplifier (Ahuja-compensated folded cascode) and pass device.
Xea   VIN VSS FBA SS GATEA VOUT ISNK ISRC PRE PREB ea
Xpass VIN VSS GATE VOUT RUN pass
Xcout VOUT VSS cout

* Feedback: rhigh string with 32 taps and its Ctop/Cbot compensation; the tap mux picks one.
Xdiv VOUT VSS FB T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 divider
Xmux T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ FB D0 D1 D2 D3 D4 DB0 DB1 DB2 DB3 DB4 VSS tapmux

* ESTIMATED WIRE LOADS
* The routes between blocks, which no leaf's netlist holds (the extracted ea holds only its own
* wiring); they stay until the level that routes them is drawn and extracted. Lengths are from
* the floorplan estimate in doc/datasheet.md (an 880 um x 790 um outline, cout's 73 cmim units
* below a strip of the other blocks); Metal2 at about 0.1 fF/um, 0.15 fF/um where shielded.
* None sits inside a leaf.
* GATE: ea output to the pass, ~90 um, and the gate strap along its 50 fingers, ~75 um
Cw_gate  GATE   VSS 20f
* FB: tap mux to ea's INP and back to Ctop/Cbot, ~150 um, shielded
Cw_fb    FB     VSS 25f
* SS: soft-start to ea's INN across the divider, ~250 um
Cw_ss    SS     VSS 25f
* ISNK, ISRC: bias placed above ea, ~50 um each
Cw_isnk  ISNK   VSS 5f
Cw_isrc  ISRC   VSS 5f
* RUN: bias to the pass pull-up, ~300 um, and to the soft-start, ~400 um
Cw_run   RUN    VSS 70f
* RUNB: bias to the soft-start, ~400 um
Cw_runb  RUNB   VSS 40f
* PRE, PREB: bias to ea, ~50 um each
Cw_pre   PRE    VSS 5f
Cw_preb  PREB   VSS 5f
* VREF: pin beside the soft-start, ~50 um
Cw_vref  VREF   VSS 5f
* ENH, ENBH: enable level shifter at the pins to the bias, ~300 um each
Cw_enh   ENH    VSS 30f
Cw_enbh  ENBH   VSS 30f
* D4..D0, DB4..DB0: trim level shifters to the tap mux, ~300 um each
Cw_d4    D4     VSS 30f
Cw_d3    D3     VSS 30f
Cw_d2    D2     VSS 30f
Cw_d1    D1     VSS 30f
Cw_d0    D0     VSS 30f
Cw_db4   DB4    VSS 30f
Cw_db3   DB3    VSS 30f
Cw_db2   DB2    VSS 30f
Cw_db1   DB1    VSS 30f
Cw_db0   DB0    VSS 30f
.ends begin_rail_core
