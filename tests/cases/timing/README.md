interlock_typ.rpt is the report that block/timing.tcl wrote for the routed interlock block at
typ_3p30V_25C, copied unchanged from build/block/timing_typ_3p30V_25C.rpt of the first routed run. The
parser's tests cut and alter it in memory.
