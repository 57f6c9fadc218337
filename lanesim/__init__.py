"""lanesim: the simulation plumbing that the lane's benches, the link model and the logic bench share.

Imported by name (the project's venv finds it by a .pth file that `make venv` writes):

  corners   the kit's corners (corner header, .spiceinit, standalone run folders)
  netlist   the leaf cells and hand-written levels of the lane (cells_text, levels)
  deck      deck writing: the bench transmitter, clock and code sources, PWL lines, code pins
  ngspice   ngspice runs: log checks, CPU accounting, printed `name = value` figures
  wrdata    wrdata files (one time or frequency column) as arrays
  measure   the lane's measures: words, alignment, edges, eyes, energy
  prbs      the PRBS7 generator of the transmitter and the checker
  rtl       the training logic's RTL: its CTLE reset code, its build and runs under cocotb on Icarus
  harness   the cocotb harness of rx_ctrl around the link model (test module of rtl.run)
  smcode    the logic benches' functions without a simulator (sign-magnitude codes, votes, UI count)
  train     a training run of the RTL on the model from reset (`python -m lanesim.train`)
  plots     the datasheet's plots (training trace, eyes, bathtub)

Scripts (benches/, tb/, docs/) import from here; nothing here imports a script.
"""
