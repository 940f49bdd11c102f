[grid]
slews = [0.0186, 0.0966
loads = [0.001, 0.0234]
