"""Link model and measurements of the PHY slice."""
