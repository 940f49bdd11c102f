high = ["y_h"]
