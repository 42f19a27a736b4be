* no capacitor parameters
.temp 27
