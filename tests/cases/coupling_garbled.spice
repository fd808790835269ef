* a capacitor whose value cannot be read
.subckt core inn tail
C0 inn tail 1.5e-15
C1 inn tail two
.ends core
