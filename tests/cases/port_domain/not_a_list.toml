# 3.3 V ports of pd_clean
high = "tx_h"
