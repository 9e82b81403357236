"""crustchar: ngspice characterisation of the SKY130 devices that crustcell's sizing routine reads.

device_table: Idsat and Ioff per um of the kit's 1.8 V nfet and pfet at each corner, written to
char/device_table.toml (python3 -m crustchar.device_table).
"""
