# sizes of the clock4m reference and ring as blocks/clock4m/schematic.tcl draws them: device NAME TYPE W L ?COPIES?,
# W of one finger or unit and L in um, copies counting fingers and mirror units

# cascode biases
device Mpcn nfet 4 4 2
device Mpc pfet 0.42 8
device Mncp pfet 4 4 2
device Mncc pfet 4 1 2
device Mnc nfet 0.42 8

# core
device M1 nfet 4 4 2
device M2 nfet 4 4 16
device M2c nfet 4 1 4
device M3 pfet 4 4 2
device M3c pfet 4 1 2
device M4 pfet 4 4 2
device M4c pfet 4 1 2
device M5 pfet 4 4 2
device M5c pfet 4 1 2
device Md nfet 0.5 8
device Mt nfet 1 8
resistor R 1.41 20

# gate of the nfet triode
device Mg0 pfet 4 8 2
device Mg1 nfet 4 1 4
device Mg2 nfet 4 1 4

# branch A
device MAt nfet 0.42 7
device MAu nfet 1.68 4

# branch B
device Mh0 nfet 4 4 2
device Mh1 pfet 0.42 4
device MBt pfet 0.42 8 2
device MBu pfet 1.68 4 2

# summing
device Msuma nfet 4 4 16
device Msumac nfet 8 1 8
device Ms pfet 4 8 32
device Mo pfet 4 8 40

# ring and output
device Mrn nfet 1 1
device Mrp pfet 2 1
ring stages 5 node 92.5e-15 rail 2e-12
output divide 2 load 50e-15
