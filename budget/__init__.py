"""VEERA loop, noise, spur and pulling budget"""
