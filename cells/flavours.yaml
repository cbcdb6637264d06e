kit: sky130A
library: sky130_fd_sc_hd
header: tt_025C_1v80          # the kit Liberty whose units, thresholds and voltage_map names are kept

flavours:
  hvt:
    cells: [inv_1, buf_1, nand3_1]
    supplies: [1.62, 1.80, 1.95]
  lvt:
    cells: [inv_1, buf_1, nand3_1]
    supplies: [1.62, 1.80, 1.95]
