create_clock -name clk -period 50.0000 [get_ports {clk}]
create_clock -name spi -period 100.0000 [get_ports {spi_clk}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0400
