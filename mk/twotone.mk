.PHONY: twotone

TWOTONE_OUT := build/twotone

# transistor two-tone of the chain at tt, once, against the model's IM3 at the same level
twotone: netlists layout
	signoff sim mk/twotone.toml twotone --corner tt --samples 0 --out $(TWOTONE_OUT)
