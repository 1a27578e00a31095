* test input of tests/drift_rtc.test: a netlist of one plain resistor
.subckt plain A B
R1 A B 1k
.ends
