"""vane-quad phase-domain loop model"""
