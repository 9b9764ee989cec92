"""begin-rail: production trim procedure, measurements of the benches, and the output model."""
