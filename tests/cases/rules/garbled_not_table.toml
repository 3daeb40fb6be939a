[rules]
"poly.2" = 0.21
