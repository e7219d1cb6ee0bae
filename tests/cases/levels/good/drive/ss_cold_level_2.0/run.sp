gaylift_pump drive bench
.end
