"""The dactyl bitcell's statistical model and the rare-event estimator that runs on it."""
