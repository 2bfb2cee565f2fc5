* cparasitic (stand-in for the kit's wire-load capacitor, tb/behav: only in decks that load no kit
* models, the quick behavioural loop and the settling run): a plain capacitor of the same ports.
.subckt cparasitic plus minus c=1f
c1 plus minus {c}
.ends cparasitic
