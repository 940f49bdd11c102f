high = ["hv_in"]
high = ["hv_en"]
