* board and tester around the macro, which each kit's harness places with its bias generator

.param tester=0 trim_code=7 ibias_scale=1

* every time step of a transient bench scales with this, so that a run at
* half the step shows what the step costs in accuracy
.param step_scale=1
.csparam step_scale={step_scale}
.param sleep_at=1 sleep_for=1 gate_at=1 gate_for=1
.param vsupply={tester ? tester_supply : corner_supply}
.param bit0={trim_code-2*floor(trim_code/2)}
.param bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param bit3={floor(trim_code/8)}

* bias generator, proportional to absolute temperature, 50 uA at 27 C
* its own supply node keeps the transfer from vdd unchanged
* in off mode the chip gates it, with a 10 ns edge, over gate_for from gate_at
vgenerator generator 0 {vsupply}
vgate gate 0 dc 1 pulse(1 0 {gate_at} 10n 10n {gate_for} 1)
xsink board_ibias generator gate ibias_sink scale={ibias_scale}
cibias board_ibias 0 0.5p

* ammeter, so that benches can take the pin current from the supply current
vibias ibias board_ibias 0

* trim pins, static cmos levels from the tester
vtrim0 trimsrc0 0 {vsupply*bit0}
vtrim1 trimsrc1 0 {vsupply*bit1}
vtrim2 trimsrc2 0 {vsupply*bit2}
vtrim3 trimsrc3 0 {vsupply*bit3}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* enable from the chip's logic, high, and low over sleep_for from sleep_at
ven ensrc 0 dc {vsupply} pulse({vsupply} 0 {sleep_at} 100p 100p {sleep_for} 1)
ren ensrc en 1k

* vss_in through the tester's ammeter
vssin vss_in 0 0

* pad and esd, 150 fF
cpad rfin 0 150f
