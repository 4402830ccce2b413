VC monitor failures
===================

Hysteresis from the result latch
--------------------------------

In the first monitor, both comparators repeated their previous decision at 5 mV of input at a
0.525 V common mode. For example, vca at 5 mV below vc_hi_ref still gave ``vc_high`` = 1 after
a decision of 1 (bench ``monitor`` and a sweep with stiff inputs, tt, schematic). The NAND SR
latch had the comparator outputs on the top device of each NMOS stack. The gate load on hop and
hon therefore depended on the stored state and favoured the side that had won last. With the
comparator outputs moved to the bottom device, the same sweep decides correctly at 0.5 mV with
stiff inputs and at 1 mV with vca on 20 fF, at both 0.325 V and 0.525 V.
