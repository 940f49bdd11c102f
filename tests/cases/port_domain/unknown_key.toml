high = ["en_h", "tx_h", "mon_h[0]", "ctrl_h"]
low = ["clk", "iso_en", "q"]
