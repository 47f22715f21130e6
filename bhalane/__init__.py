"""bhalane: 16 Gb/s forwarded-clock die-to-die data slice on ASAP7."""
