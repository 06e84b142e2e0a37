"""hoist-pump: measurement code for the converter benches."""
