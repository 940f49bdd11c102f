# 3.3 V ports
low = ["clk"]
