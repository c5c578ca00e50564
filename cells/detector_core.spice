* Cascaded detectors A, B and C.
.include stack_detector.spice
.include n_detector.spice
.include restoring_detector.spice

.subckt detector_core vrail trim2 trim1 trim0 vc vss
xa vrail trim2 trim1 trim0 va vss f stack_detector
xb vrail va vc vb vss f n_detector
xc vrail vb vc vss restoring_detector
.ends detector_core
