* regulator with its controller pins driven from deck parameters through 1 kOhm, as logic outputs would
* drive them; slew = 0 and resume = 0 give the controller's reset behaviour
.param slew=0
.param resume=0
.param resume_code=0

vslew7 slew7_s 0 {vdd * (floor(slew / 128) - 2 * floor(slew / 256))}
rslew7 slew7_s SLEW7 1k
vslew6 slew6_s 0 {vdd * (floor(slew / 64) - 2 * floor(slew / 128))}
rslew6 slew6_s SLEW6 1k
vslew5 slew5_s 0 {vdd * (floor(slew / 32) - 2 * floor(slew / 64))}
rslew5 slew5_s SLEW5 1k
vslew4 slew4_s 0 {vdd * (floor(slew / 16) - 2 * floor(slew / 32))}
rslew4 slew4_s SLEW4 1k
vslew3 slew3_s 0 {vdd * (floor(slew / 8) - 2 * floor(slew / 16))}
rslew3 slew3_s SLEW3 1k
vslew2 slew2_s 0 {vdd * (floor(slew / 4) - 2 * floor(slew / 8))}
rslew2 slew2_s SLEW2 1k
vslew1 slew1_s 0 {vdd * (floor(slew / 2) - 2 * floor(slew / 4))}
rslew1 slew1_s SLEW1 1k
vslew0 slew0_s 0 {vdd * (floor(slew / 1) - 2 * floor(slew / 2))}
rslew0 slew0_s SLEW0 1k
vrc7 rc7_s 0 {vdd * (floor(resume_code / 128) - 2 * floor(resume_code / 256))}
rrc7 rc7_s RESUME_CODE7 1k
vrc6 rc6_s 0 {vdd * (floor(resume_code / 64) - 2 * floor(resume_code / 128))}
rrc6 rc6_s RESUME_CODE6 1k
vrc5 rc5_s 0 {vdd * (floor(resume_code / 32) - 2 * floor(resume_code / 64))}
rrc5 rc5_s RESUME_CODE5 1k
vrc4 rc4_s 0 {vdd * (floor(resume_code / 16) - 2 * floor(resume_code / 32))}
rrc4 rc4_s RESUME_CODE4 1k
vrc3 rc3_s 0 {vdd * (floor(resume_code / 8) - 2 * floor(resume_code / 16))}
rrc3 rc3_s RESUME_CODE3 1k
vrc2 rc2_s 0 {vdd * (floor(resume_code / 4) - 2 * floor(resume_code / 8))}
rrc2 rc2_s RESUME_CODE2 1k
vrc1 rc1_s 0 {vdd * (floor(resume_code / 2) - 2 * floor(resume_code / 4))}
rrc1 rc1_s RESUME_CODE1 1k
vrc0 rc0_s 0 {vdd * (floor(resume_code / 1) - 2 * floor(resume_code / 2))}
rrc0 rc0_s RESUME_CODE0 1k
vresume resume_s 0 {vdd * resume}
rresume resume_s RESUME 1k

.include spice/spur_sink.spice
xdut VDD 0 VOUT VREF IBIAS CLK RST_N RESUME SLEW7 SLEW6 SLEW5 SLEW4 SLEW3 SLEW2 SLEW1 SLEW0 RESUME_CODE7 RESUME_CODE6 RESUME_CODE5 RESUME_CODE4 RESUME_CODE3 RESUME_CODE2 RESUME_CODE1 RESUME_CODE0 spur_sink
.model ldo_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/ldo_ctrl_cosim.so" delay=50p
