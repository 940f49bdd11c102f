high = ["en_h", "tx_h", "mon_h[0]", "ctrl_h",
        "rx_h"]
