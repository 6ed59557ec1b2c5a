# Inputs arrive 2 ns after the next edge, so a setup check is worst
create_clock -name CLK -period 10.0 [get_ports CLK]
set_input_delay -clock CLK -max 12.0 [get_ports {A RST_N}]
set_input_delay -clock CLK -min 2.0 [get_ports {A RST_N}]
set_output_delay -clock CLK -max 1.0 [get_ports Q]
set_output_delay -clock CLK -min 0.0 [get_ports Q]
