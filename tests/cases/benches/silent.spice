** silent: runs but prints no figure
Vs top 0 1
R1 top 0 1k
.control
op
.endc
.end
