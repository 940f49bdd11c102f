# 3.3 V ports
high = ["hv_in", "hv_en",]  # trailing comma
