# 3.3 V ports of pd_clean
high = [
    "en_h",
    "tx_h"
    "mon_h[0]",
    "ctrl_h",
]
