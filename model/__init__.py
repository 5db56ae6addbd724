"""The receive lane's model: statistical eye and phase-domain loop built from block runs at one corner."""
