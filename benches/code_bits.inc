* code_bits.inc -- the band code b0..b4 from the parameter code, each bit through a kit inverter.
vc0 c0x 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
vc1 c1x 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vc2 c2x 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vc3 c3x 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
vc4 c4x 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
xc0 b0 c0x vdd 0 sg13g2_inv_1
xc1 b1 c1x vdd 0 sg13g2_inv_1
xc2 b2 c2x vdd 0 sg13g2_inv_1
xc3 b3 c3x vdd 0 sg13g2_inv_1
xc4 b4 c4x vdd 0 sg13g2_inv_1
