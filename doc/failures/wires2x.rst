Doubled wire loads
==================

``make wires2x`` on revision 6f0b6b2 ran every bench of ``signoff/abaskew.toml`` with ``-D wires=2x``, which doubles every wire load of ``spice/wire_loads.sp``. Most rows of the loop, the model and the line gave no value there, because their benches stopped, and the table in ``doc/wires2x.rst`` lists each of them. Nothing in the 1x design was changed for these results. They stay open until the blocks are sized for the heavier wires.

Tree B at ss
------------

At ss and 100 C the leaf of tree B no longer reaches 80 % of vdd three times in bench ``tree`` (its edge measures find nothing), and bench ``model``'s tree fit counted 8 falling leaf edges for 11 input edges on band 4. The tree's last stages, kit INVx1 cells, cannot slew the doubled leaf and stage wires inside half a period at the slow corner, so pulses are lost. Bench ``line`` stopped at ss for the same reason, since its first sensor saw no pair after a release, and bench ``supply`` at ss found no edges to measure. This is a fault of the tree's sizing against its wires, and the tree's stages would need larger cells for the doubled loads.

Sensor window at tt and ff
--------------------------

At tt and ff the block fits of benches ``loop`` and ``model`` stopped because ``outside`` was already clear at the ends of the sensor sweep, -12.5 and +12.5 ps. The window chain's delay grows with the doubled local wire on its nodes while the window capacitor does not, so the window widens past the sweep, and past the 4 to 8 ps that the sensor is designed for. The window capacitor would have to follow the wire load, or the chain be sized so that its gate load still outweighs the wire.

Pump and block rows
-------------------

The pump's gain at ss rises to 0.81 mV/ps and its common mode settles 137 mV above vmid there, the buffer's delay rises to 18.6 ps at tt and the tree's to 93.6 ps, over their targets. The rows that kept a figure give their margins at both scales in ``doc/wires2x.rst``.
