interlock_typ.rpt is the report that block/timing.tcl wrote for the routed interlock block at
typ_3p30V_25C, copied unchanged from build/block/timing_typ_3p30V_25C.rpt of the first routed run, which
had no flip-flop. block/timing.tcl has since added a section of the instances without timing, which the
tests put in after the annotation sections. The parser's tests cut and alter it in memory.
