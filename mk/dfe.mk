DFE_CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: summer-supply tap-dac-mismatch

# Supply rejection of one summer with its tap DACs, at every corner
summer-supply: setup extracted
	for corner in $(DFE_CORNERS); do \
	  signoff sim $(CONFIG) summer_supply --corner $$corner --out build/dfe/supply_$$corner || exit 1; \
	done

# The mismatch rows of CI, one corner after another on one core
tap-dac-mismatch: setup extracted
	for corner in $(DFE_CORNERS); do \
	  signoff sim $(CONFIG) tap_dac_mismatch --corner $$corner --samples 30 -j 1 \
	    --out build/dfe/mismatch_$$corner || exit 1; \
	done
