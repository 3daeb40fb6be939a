cell = "oxf_garbled
topology = inverter
