* bench-driven frame controls: 100 us periods, five to a frame, first frame at {tframe}
* the channel's logic inputs are fed through 1 kohm with 5 ns edges, as from a pad driver
.param tedge=5n rsrc=1k
vmpyp mpyp_s 0 pulse(0 {vdd} {tframe+2u} {tedge} {tedge} {48u-tedge} 100u)
vmpyn mpyn_s 0 pulse(0 {vdd} {tframe+52u} {tedge} {tedge} {48u-tedge} 100u)
vrst rst_s 0 pulse(0 {vdd} {tframe+1u} {tedge} {tedge} {1u-tedge} 500u)
vclk clk_s 0 pulse(0 {vdd} {tframe+500u} {tedge} {tedge} {1u-tedge} 500u)
vpre pre_s 0 pwl(0 {vdd} {tframe+1500u} {vdd} {tframe+1500u+tedge} 0)
rmpyp mpyp_s mpy_p {rsrc}
rmpyn mpyn_s mpy_n {rsrc}
rrst rst_s int_rst {rsrc}
rclk clk_s cmp_clk {rsrc}
rpre pre_s preset {rsrc}

* trim code, altered between frames by the bench's search
vt7 trim7 0 dc {vdd}
vt6 trim6 0 dc 0
vt5 trim5 0 dc 0
vt4 trim4 0 dc 0
vt3 trim3 0 dc 0
vt2 trim2 0 dc 0
vt1 trim1 0 dc 0
vt0 trim0 0 dc 0
