"""kaus2d: measurement code of the benches and, later, the behavioural model of the S/H."""
