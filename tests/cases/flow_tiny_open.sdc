# No input delay, so the first register's data and the second's reset are untimed
create_clock -name CLK -period 10.0 [get_ports CLK]
set_output_delay -clock CLK -max 1.0 [get_ports Q]
set_output_delay -clock CLK -min 0.0 [get_ports Q]
