"""Design tools of panflf, the fifth-order elliptic gm-C filter on SKY130."""
