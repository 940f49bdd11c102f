high = ["ctrl_h", "y_h"]
