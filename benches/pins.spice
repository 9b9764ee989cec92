* Bench drivers of begin_rail's pins (included by the benches; not part of the macro).
* TRIM4..TRIM0 hold the bits of the parameter code, each from a VDDC-level source through
* 2 kOhm, as the control logic's output cell would drive them. VREF is a 0.6 V reference
* with 10 kOhm of source impedance (the datasheet's largest); reference and source impedance
* are noiseless, so that the noise bench gives the macro's own noise.
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vtrim4 trim4_s 0 {vddc*b4}
Rtrim4 trim4_s TRIM4 2k
Vtrim3 trim3_s 0 {vddc*b3}
Rtrim3 trim3_s TRIM3 2k
Vtrim2 trim2_s 0 {vddc*b2}
Rtrim2 trim2_s TRIM2 2k
Vtrim1 trim1_s 0 {vddc*b1}
Rtrim1 trim1_s TRIM1 2k
Vtrim0 trim0_s 0 {vddc*b0}
Rtrim0 trim0_s TRIM0 2k
Vref vref_s 0 0.6
Rref vref_s VREF 10k noisy=0
Vvddc VDDC 0 {vddc}
