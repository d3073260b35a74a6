* Trim pins tied off in the macro's own supply domain, as fuses would be: a set bit through
* 1 kOhm to the bench's vdd net, a clear bit through 1 kOhm to ground, so the pins follow VDD
.param code=16
.param trim4={floor(code/16)-2*floor(code/32)} trim3={floor(code/8)-2*floor(code/16)}
.param trim2={floor(code/4)-2*floor(code/8)} trim1={floor(code/2)-2*floor(code/4)}
.param trim0={code-2*floor(code/2)}
rtrim4h vdd trim4 {1k + 1e15*(1 - trim4)}
rtrim4l trim4 0 {1k + 1e15*trim4}
rtrim3h vdd trim3 {1k + 1e15*(1 - trim3)}
rtrim3l trim3 0 {1k + 1e15*trim3}
rtrim2h vdd trim2 {1k + 1e15*(1 - trim2)}
rtrim2l trim2 0 {1k + 1e15*trim2}
rtrim1h vdd trim1 {1k + 1e15*(1 - trim1)}
rtrim1l trim1 0 {1k + 1e15*trim1}
rtrim0h vdd trim0 {1k + 1e15*(1 - trim0)}
rtrim0l trim0 0 {1k + 1e15*trim0}
