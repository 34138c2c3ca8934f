# Detector and bias design notes

Work in progress: see the failures below.
