"""The behavioural model of towlna: its parameters from block runs, and the bench that checks it."""
