high = []
