"""Strike runs and benches on the latch"""
