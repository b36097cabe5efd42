# Faults

Patches that plant a deliberate test bug in a copy of the project, for the faults check of signoff. The first lines of each patch say so. There are none yet; the two faults of the first release come with the driver.
