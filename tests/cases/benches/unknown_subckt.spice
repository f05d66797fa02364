** unknown_subckt: ngspice cannot find the subcircuit
Vs top 0 1
X1 top 0 nosuchcell
.control
op
echo "top_v = 1"
.endc
.end
