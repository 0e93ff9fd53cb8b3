* Begonia-Zero model: R of the Verilog-A resistor at every code
* One instance per code, each on its own ammeter, all across vd.
vd d 0 0
