* run at ff, 3.6 V, 105 C, res low, cap low
.temp 105
