high = ["en_h", "mon_h[0]", "ctrl_h"]
