* ==========================================================================
* clock.spice: bench clock and lp pin at one speed
* ==========================================================================
* The including deck sets fclk, duty (the high share of the period) and lpin.

Vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {duty / fclk - 100p} {1 / fclk})
Rclk clk_s clk 50
Vlp  lp_s 0 {lpin * vdd}
Rlp  lp_s lp 50
.csparam period_s = {1 / fclk}
