# run from the project root as `make -f layout/Makefile`, or from here as `make`

root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
netlist := $(root)/cells/lna.spice
gds := $(root)/build/gds/lna.gds

.PHONY: layout lvs signoff clean

layout: $(gds)

$(gds): $(root)/layout/lna.py $(netlist)
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd netlist=$(netlist) -rd gds=$@

lvs: $(gds)
	cd $(root) && signoff extract signoff/lna.toml lna

signoff: $(gds)
	cd $(root) && signoff run signoff/lna.toml --only drc,lvs,pex -v

clean:
	rm -f $(gds)
