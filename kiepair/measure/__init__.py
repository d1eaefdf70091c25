# Measurements on bench output
