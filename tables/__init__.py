"""Device and gate delay tables"""
