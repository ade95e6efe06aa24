# ----------------------------------------------------------------------------
# ota.mk
# Block benches of the transconductors
# ----------------------------------------------------------------------------

.PHONY: ota-diso ota-sido ota-benches

# ----------------------------------------------------------------------------
# Benches, each at tt, slow and fast
# ----------------------------------------------------------------------------

ota-diso: build/netlist/ota_diso.spice
	$(call at_corners,ota_diso,ota)

ota-sido: build/netlist/ota_sido.spice
	$(call at_corners,ota_sido,ota)

ota-benches: ota-diso ota-sido
