high = ["hv_in", "hv_en"
