"""LEVSAB: a low-noise switched-capacitor shaper kit for SKY130 at 1.5 V."""
