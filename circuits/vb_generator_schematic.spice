* VB generator, schematic view
* Listed as a cell of its own, so a bench that places it simulates vb_generator's schematic even
* where the generator is drawn. The rows that are set on schematic transistors place this cell.
.subckt vb_generator_schematic vref ibias vb vb_en loop_out loop_in vdd vss
Xgenerator vref ibias vb vb_en loop_out loop_in vdd vss vb_generator
.ends vb_generator_schematic
