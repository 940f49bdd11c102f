high = ["ctrl_h[1]", "y_h[2]"]
