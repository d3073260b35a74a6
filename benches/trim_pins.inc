* Static trim pins: code k = TRIM4..TRIM0, each from a CMOS-level source through 1 kOhm
.param code=16
.param trim4={floor(code/16)-2*floor(code/32)} trim3={floor(code/8)-2*floor(code/16)}
.param trim2={floor(code/4)-2*floor(code/8)} trim1={floor(code/2)-2*floor(code/4)}
.param trim0={code-2*floor(code/2)}
vtrim4 trim4_src 0 {vdd*trim4}
vtrim3 trim3_src 0 {vdd*trim3}
vtrim2 trim2_src 0 {vdd*trim2}
vtrim1 trim1_src 0 {vdd*trim1}
vtrim0 trim0_src 0 {vdd*trim0}
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
