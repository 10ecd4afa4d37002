current_design omega_logic
create_clock -name REF -period 10.0000 [get_ports {REF}]
