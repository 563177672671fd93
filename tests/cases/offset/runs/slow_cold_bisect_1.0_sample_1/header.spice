* slow_cold bisect=1.0 sample 1
