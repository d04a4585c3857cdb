# ANTENNA AND CUT CURRENT
# The project's own checks of each drawn block, run as signoff runs them (the equaliser today)
.PHONY: antenna cut-current

antenna: setup layout
	signoff sim signoff/equaliser.toml antenna

cut-current: setup layout
	signoff sim signoff/equaliser.toml cut_current --corner $(CORNER)
