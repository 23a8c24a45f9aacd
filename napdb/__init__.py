"""napdb measurement package"""
