"""caequad tester procedure, measurements and command benches."""
