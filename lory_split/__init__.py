# Lory-split Python tools
