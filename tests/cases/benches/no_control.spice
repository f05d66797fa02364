** no_control: a deck without a control block prints nothing
Vs top 0 1
R1 top 0 1k
.end
