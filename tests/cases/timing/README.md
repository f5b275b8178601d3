interlock_typ.rpt is the report that block/timing.tcl wrote for the routed interlock block at
typ_3p30V_25C, copied unchanged from build/block/timing_typ_3p30V_25C.rpt of the run on 2026-12-20 in
which Yosys first mapped the block's 20 registers to hv_dfrbp_1 through its characterised Liberty. It
holds the annotation sections, the instances without timing, and the sections of paths from inputs to
outputs and between registers. The parser's tests cut and alter it in memory.
