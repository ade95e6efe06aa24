# ----------------------------------------------------------------------------
# ota.mk
# Block benches of the transconductors and inductors
# ----------------------------------------------------------------------------

OTA_NETLISTS := build/netlist/ota_diso.spice build/netlist/ota_sido.spice

.PHONY: ota-diso ota-sido ota-inductor ota-benches

# ----------------------------------------------------------------------------
# Benches, each at tt, slow and fast
# ----------------------------------------------------------------------------

ota-diso: build/netlist/ota_diso.spice
	$(call at_corners,ota_diso,ota)

ota-sido: build/netlist/ota_sido.spice
	$(call at_corners,ota_sido,ota)

ota-inductor: $(OTA_NETLISTS)
	$(call at_corners,inductor,ota)

ota-benches: ota-diso ota-sido ota-inductor
