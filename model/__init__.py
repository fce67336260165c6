"""Phase-domain model of Ferry-TXclock"""
