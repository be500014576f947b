* vga in the form of Magic's netlist, with nothing but comments
* vga, extracted by Magic
