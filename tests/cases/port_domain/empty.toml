# no 3.3 V ports
high = []
