* Supplies, clock and static pins

* supplies
vdd vdd 0 {vdd}
vpl vplate 0 {vplate}

* 20 MHz clock, first rising edge at 25 ns
vclk clk_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 1k

* 24 of 32 current units enabled
venon en_on_s 0 {vdd}
renon en_on_s en_on 1k
venoff en_off_s 0 0
renoff en_off_s en_off 1k

* memory pins idle
vidle idle_s 0 0
ridle idle_s idle 1k
