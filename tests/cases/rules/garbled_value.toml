[rules."poly.2"]
value = "0.21"
unit = "um"
