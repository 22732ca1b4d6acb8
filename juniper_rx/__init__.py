"""juniper-rx: sizing, production trim and measurement code for the optical receiver front end."""
