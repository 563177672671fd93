* typ bisect=1.0 sample 2
.temp 27
