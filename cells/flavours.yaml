../idle_leakage_lib/flavours.yaml