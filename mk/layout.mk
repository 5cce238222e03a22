KLAYOUT_RUN = mkdir -p build/klayout && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=build/klayout klayout -zz -nc -r

LAYOUT_GDS := build/layout/eisfir_ladder.gds

.PHONY: layout layout-picture

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/eisfir_ladder.py
	$(KLAYOUT_RUN) layout/eisfir_ladder.py

# committed picture for the documents
layout-picture: doc/ladder_layout.png

doc/ladder_layout.png: layout/picture.py $(LAYOUT_GDS)
	$(KLAYOUT_RUN) layout/picture.py
