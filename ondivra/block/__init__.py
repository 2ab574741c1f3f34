"""The routed test blocks, one module a step (see run.py for the whole sequence):

  paths      where a block finds its inputs and keeps its run (flow/<block>.yaml)
  platform   the OpenROAD-flow-scripts platform built at run time outside the repository
  netlist    the pre-mapped netlist, and a reader of structural Verilog
  flow       place and route, run once to the end
  netcheck   final netlist = input netlist; power pins; DEF = netlist
  gds        the GDS merge: inputs, merged cells, layers
  drc        KLayout sky130A_mr.drc and Magic drc(full) of the merged GDS
  lvs        flat Magic extraction + netgen against the power-pin netlist
  sta        OpenRCX + OpenSTA at each sign-off corner-RC pair; the clock-period edge
  run        all of it: python3 -m ondivra.block [--block spine|mixed]
"""
