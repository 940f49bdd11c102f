Contention: pull-down against load current of the cross-coupled cores at VDDH/2

.include "{{header}}"
.include "{{cells}}"

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}

* SIDES
* A source cannot reach a net inside a subcircuit, so each side has its own copy of the cell,
* written from the extracted netlist. That netlist is flat and keeps the schematic's net names,
* and in the copy the pull-down's and the load's terminals on the node are renamed to nets of
* their own and brought out as ports with the node itself. Each of the three is held at VDDH/2
* by its own source, so the two device currents are read apart, and the parasitic capacitors
* stay on the rest of the node, where they carry no current at the operating point.
{{sides}}

.control
set num_threads=1
set numdgt=8
op
{{prints}}
echo "contention end"
quit
.endc

.end
