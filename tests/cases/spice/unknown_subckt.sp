* ============================================================================
* unknown_subckt.sp   instance of an undefined subcircuit
* ============================================================================

v1  in  0    1
r1  in  out  1k
x1  in  out  missing_cell

.op
