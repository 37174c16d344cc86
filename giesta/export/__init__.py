"""Writers of the views: laygo2 JSON, SPICE and the GDS assembly."""
