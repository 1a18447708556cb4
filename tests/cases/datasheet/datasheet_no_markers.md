# Mekra datasheet

No markers here.
