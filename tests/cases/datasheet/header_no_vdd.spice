.temp 85
