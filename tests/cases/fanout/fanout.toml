# loads in fF of the fanout chain, given to OpenSTA by set_load and to ngspice as capacitors
output_load = 30.0
unread_load = 2.0
