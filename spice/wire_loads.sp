* wire loads of the ip and the tile trees
* every capacitor that uses these is written as {c_...*cap_scale}
.param c_local = {0.15f*wire_scale}
.param c_tree_wire = {1f*wire_scale}
.param c_tree_b_extra = {1.5f*wire_scale}
.param c_line_wire = {0.5f*wire_scale}
.param c_leaf_wire = {0.5f*wire_scale}
