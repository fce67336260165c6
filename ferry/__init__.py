"""Ferry-TXclock scripts"""
