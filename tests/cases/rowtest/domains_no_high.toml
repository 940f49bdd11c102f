# no 3.3 V ports listed here
