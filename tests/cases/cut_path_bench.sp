cut path between a driven port and ground
va a 0 dc 0
xdut a 0 0 cut_path
.end
