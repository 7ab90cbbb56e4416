"""crestwake: charge-packet tone wake-up macro on SKY130."""
